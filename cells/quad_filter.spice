* quad_filter: two-stage RC polyphase filter with shunt spirals
* Written by gomid netlist (lib/gomid/netlist.tcl) from specs/xband.tcl. Do not edit.
.subckt quad_filter inp inn ip qp in qn bias_i bias_q vss
XR1A inp a0 vss rppd w=4u l=1.76u b=0
XC1A a0 inn cap_cmim w=10.055u l=10.055u
XR1B inp a1 vss rppd w=4u l=1.76u b=0
XC1B a1 inp cap_cmim w=10.055u l=10.055u
XR1C inn a2 vss rppd w=4u l=1.76u b=0
XC1C a2 inp cap_cmim w=10.055u l=10.055u
XR1D inn a3 vss rppd w=4u l=1.76u b=0
XC1D a3 inn cap_cmim w=10.055u l=10.055u
XR2A a0 ip vss rppd w=4u l=1.785u b=0
XC2A ip a3 cap_cmim w=7.645u l=7.645u
XR2B a1 qp vss rppd w=4u l=1.785u b=0
XC2B qp a0 cap_cmim w=7.645u l=7.645u
XR2C a2 in vss rppd w=4u l=1.785u b=0
XC2C in a1 cap_cmim w=7.645u l=7.645u
XR2D a3 qn vss rppd w=4u l=1.785u b=0
XC2D qn a2 cap_cmim w=7.645u l=7.645u
XLI ip bias_i in vss inductor3 w=4u s=2.1u d=104.77u nr_r=2
XLQ qp bias_q qn vss inductor3 w=4u s=2.1u d=104.77u nr_r=2
.ends quad_filter
