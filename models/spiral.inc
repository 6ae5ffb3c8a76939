* Lumped spiral models
* Written by gomid netlist (lib/gomid/spiral.tcl) from specs/xband.tcl. Do not edit.
* No field solver is installed, so each spiral is lumped: L by the current-sheet expression of
* Mohan et al., series R from Q = 10 at 1e+10 Hz and 27 C with the top metal's
* temperature coefficient, and C to substrate from the metal area and edges. cpar = 0 leaves the
* capacitance out where an extraction lists it as explicit capacitors. R scales from 27 C (TNOM).

.subckt inductor3 a c b sub w=6u s=2.1u d=100u nr_r=2 cpar=1
.param wu = {w*1e6} su = {s*1e6} du = {d*1e6}
.param dout = {du + 2*nr_r*wu + 2*(nr_r-1)*su}
.param fill = {(dout-du)/(dout+du)}
.param ltot = {1.256637061e-06*nr_r*nr_r*(dout+du)/2*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param rtot = {6.283185307*1e+10*ltot/10/(1 + 0.0038*(27 - 27))}
.param run = {3.31370850*nr_r*(du + wu + (nr_r-1)*(wu+su))}
.param ctot = {(run*wu*3.233 + 2*run*31.175)*1e-18}
L1 a n1 {ltot/2}
R1 n1 c {rtot/2} tc1=0.0038
L2 c n2 {ltot/2}
R2 n2 b {rtot/2} tc1=0.0038
C1 a sub {cpar*ctot/4}
C2 b sub {cpar*ctot/4}
C3 c sub {cpar*ctot/2}
.ends inductor3
