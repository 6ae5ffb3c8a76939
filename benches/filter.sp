* Filter bench: quad_filter from 50 ohm per side, each output loaded as by the modulator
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
Cloadip ip 0 130f
Cloadqp qp 0 130f
Cloadin in 0 130f
Cloadqn qn 0 130f

.control
ac lin 41 8e9 12e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata filter_iq.txt vi vq
.endc
.end
