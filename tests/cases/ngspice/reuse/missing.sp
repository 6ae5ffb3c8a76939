* an include that does not exist
.lib cornerRES.lib res_typ
.include KIT/nothere.inc

V1 in 0 1.0
XR1 in 0 0 rppd w=1e-6 l=10e-6

.control
op
.endc
.end
