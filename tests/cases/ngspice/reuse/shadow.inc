* rppd divider, lower leg three times the upper
.subckt divider top mid
XR1 top mid 0 rppd w=1e-6 l=10e-6
XR2 mid 0 0 rppd w=1e-6 l=30e-6
.ends divider
