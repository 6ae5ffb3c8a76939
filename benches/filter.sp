* Filter bench: quad_filter from 50 ohm per side, each output loaded with 190 fF
* Written by gomid netlist (lib/gomid/netlist.tcl) from specs/xband.tcl. Do not edit.
.param vbias = 0.6

* Device under test
Xdut inp inn ip qp in qn bias bias 0 quad_filter

* Differential source of 1 V EMF, 50 ohm per side, at the bias level
Vsrcp srcp 0 dc {vbias} ac 0.5
Vsrcn srcn 0 dc {vbias} ac 0.5 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* Centre taps held at the pair gate bias
Vbias bias 0 dc {vbias}

* Load per side until the modulator replaces it
Cloadip ip 0 190f
Cloadqp qp 0 190f
Cloadin in 0 190f
Cloadqn qn 0 190f

.control
ac lin 41 8e9 12e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vin = v(inp) - v(inn)
* ngspice counts a source's current from its positive node through the source to its negative
* node, so the current that Vsrcp drives through Rsrcp into inp is -i(vsrcp)
let iin = -i(vsrcp)
let vs = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt vi vq vin iin vs
.endc
.end
