* Filter bench: quad_filter from 50 ohm per side, loaded by vector_modulator in each of its 32 states, and in state 8 for the match and gain
* Written by gomid (lib/gomid/bench.tcl) from specs/xband.tcl. Do not edit.

* Nominal supply, which the sign-off overrides for each corner with a later .param
.param vdd = 1.2

* 1e9 ohm from every node to ground lets the operating point converge where an off branch leaves a
* node nearly floating; under 1e12 ohm the banks bench's state 7 failed every stepping method on two
* extractions, where 1e9 and 1e10 ohm and none converged in every state
.options rshunt=1e9

* Devices under test
Xfilter inp inn ip qp in qn vcm vcm 0 quad_filter
Xmodulator ip in qp qn outp outn vdd 0 vcm iref irep sign_i sign_ib sign_q sign_qb
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 bank_ib0 bank_ib1 bank_ib2 bank_ib3 bank_qb0 bank_qb1 bank_qb2 bank_qb3 vector_modulator

* Supply, which feeds the reference currents too
Vdd vdd 0 dc {vdd}
Iref vdd iref 76.1904761905e-6
* Stand-in for the bias generator's replica current: a PTAT voltage over an rppd like the replica's
Bptat ptat 0 v = 211.74889646e-3 * (1 + 0.0012507487249188976 * (temper - 27))
Vsense ptat sense 0
XRptat sense 0 0 rppd w=1u l=9.97u b=0
Firep vdd irep Vsense 1

* Control lines at 0 or vdd, each set by the gain of its source
Esign_i sign_i 0 vdd 0 0
Esign_ib sign_ib 0 vdd 0 0
Esign_q sign_q 0 vdd 0 0
Esign_qb sign_qb 0 vdd 0 0
Edac_i0 dac_i0 0 vdd 0 0
Edac_i1 dac_i1 0 vdd 0 0
Edac_i2 dac_i2 0 vdd 0 0
Edac_i3 dac_i3 0 vdd 0 0
Edac_i4 dac_i4 0 vdd 0 0
Edac_i5 dac_i5 0 vdd 0 0
Edac_q0 dac_q0 0 vdd 0 0
Edac_q1 dac_q1 0 vdd 0 0
Edac_q2 dac_q2 0 vdd 0 0
Edac_q3 dac_q3 0 vdd 0 0
Edac_q4 dac_q4 0 vdd 0 0
Edac_q5 dac_q5 0 vdd 0 0
Ebank_ib0 bank_ib0 0 vdd 0 0
Ebank_ib1 bank_ib1 0 vdd 0 0
Ebank_ib2 bank_ib2 0 vdd 0 0
Ebank_ib3 bank_ib3 0 vdd 0 0
Ebank_qb0 bank_qb0 0 vdd 0 0
Ebank_qb1 bank_qb1 0 vdd 0 0
Ebank_qb2 bank_qb2 0 vdd 0 0
Ebank_qb3 bank_qb3 0 vdd 0 0

* Input port: differential source of 1 V EMF, 50 ohm per side, ideal DC blocks
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac 0.5 180
Rportinp srcp portinp 50
Rportinn srcn portinn 50
Cblockinp portinp inp 100p
Cblockinn portinn inn 100p

* Output port, 50 ohm per side behind ideal DC blocks
Cblockoutp outp portoutp 100p
Cblockoutn outn portoutn 100p
Rportoutp portoutp loadp 50
Rportoutn portoutn loadn 50
Vloadp loadp 0 dc 0 ac 0
Vloadn loadn 0 dc 0 ac 0 180

.control
* Control table, one value a state
compose ctl_state values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0
compose ctl_sign_i values 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0
compose ctl_dac_i0 values 0 1 1 1 1 0 1 1 0 0 1 0 1 1 1 1 1 1 1 1 1 0 1 1 0 0 1 0 1 1 1 1 0
compose ctl_dac_i1 values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 0
compose ctl_dac_i2 values 1 0 1 0 0 0 1 1 0 1 0 1 1 1 1 1 1 0 1 0 0 0 1 1 0 1 0 1 1 1 1 1 0
compose ctl_dac_i3 values 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1 1 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1 1 0
compose ctl_dac_i4 values 1 1 1 1 0 0 1 0 0 0 1 0 0 1 1 1 1 1 1 1 0 0 1 0 0 0 1 0 0 1 1 1 0
compose ctl_dac_i5 values 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 0
compose ctl_sign_q values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose ctl_dac_q0 values 0 1 0 0 1 1 1 1 1 1 1 1 1 0 1 0 0 1 0 0 1 1 1 1 1 1 1 1 1 0 1 0 0
compose ctl_dac_q1 values 1 0 1 1 1 1 0 1 1 1 1 0 0 0 1 0 0 0 1 1 1 1 0 1 1 1 1 0 0 0 1 0 0
compose ctl_dac_q2 values 0 1 0 1 1 1 1 1 1 0 1 0 0 0 1 1 0 1 0 1 1 1 1 1 1 0 1 0 0 0 1 1 0
compose ctl_dac_q3 values 0 1 1 0 1 0 1 1 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1 1 1 1 0 0 1 0 0 1 0
compose ctl_dac_q4 values 0 0 1 0 0 1 1 1 1 1 1 1 0 0 1 0 0 0 1 0 0 1 1 1 1 1 1 1 0 0 1 0 0
compose ctl_dac_q5 values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0
compose ctl_bank_ib0 values 1 1 1 1 1 0 0 1 1 1 1 0 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 0 1 1 1 1 0
compose ctl_bank_ib1 values 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 0
compose ctl_bank_ib2 values 1 1 1 1 1 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 1 1 0
compose ctl_bank_ib3 values 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0
compose ctl_bank_qb0 values 1 1 1 0 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 0 1 1 1 1 1 1 1 1 1 0 0 0 0
compose ctl_bank_qb1 values 0 1 0 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 0 1 0
compose ctl_bank_qb2 values 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0
compose ctl_bank_qb3 values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0

* Every state in turn as the load, its VI and VQ appended to filter_states.txt
set wr_singlescale
set wr_vecnames
unset appendwrite
let row = 0
while row < 32
  alter esign_i gain = ctl_sign_i[row]
  alter esign_ib gain = 1 - ctl_sign_i[row]
  alter esign_q gain = ctl_sign_q[row]
  alter esign_qb gain = 1 - ctl_sign_q[row]
  alter edac_i0 gain = ctl_dac_i0[row]
  alter edac_i1 gain = ctl_dac_i1[row]
  alter edac_i2 gain = ctl_dac_i2[row]
  alter edac_i3 gain = ctl_dac_i3[row]
  alter edac_i4 gain = ctl_dac_i4[row]
  alter edac_i5 gain = ctl_dac_i5[row]
  alter edac_q0 gain = ctl_dac_q0[row]
  alter edac_q1 gain = ctl_dac_q1[row]
  alter edac_q2 gain = ctl_dac_q2[row]
  alter edac_q3 gain = ctl_dac_q3[row]
  alter edac_q4 gain = ctl_dac_q4[row]
  alter edac_q5 gain = ctl_dac_q5[row]
  alter ebank_ib0 gain = ctl_bank_ib0[row]
  alter ebank_ib1 gain = ctl_bank_ib1[row]
  alter ebank_ib2 gain = ctl_bank_ib2[row]
  alter ebank_ib3 gain = ctl_bank_ib3[row]
  alter ebank_qb0 gain = ctl_bank_qb0[row]
  alter ebank_qb1 gain = ctl_bank_qb1[row]
  alter ebank_qb2 gain = ctl_bank_qb2[row]
  alter ebank_qb3 gain = ctl_bank_qb3[row]
  ac lin 41 8e9 12e9
  let state = 0 * frequency + ctl_state[row]
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  wrdata filter_states.txt state vi vq
  destroy all
  set appendwrite
  let row = row + 1
end

* State 8, the banks step's worst, again for the input match and the gain
unset appendwrite
  alter esign_i gain = ctl_sign_i[8]
  alter esign_ib gain = 1 - ctl_sign_i[8]
  alter esign_q gain = ctl_sign_q[8]
  alter esign_qb gain = 1 - ctl_sign_q[8]
  alter edac_i0 gain = ctl_dac_i0[8]
  alter edac_i1 gain = ctl_dac_i1[8]
  alter edac_i2 gain = ctl_dac_i2[8]
  alter edac_i3 gain = ctl_dac_i3[8]
  alter edac_i4 gain = ctl_dac_i4[8]
  alter edac_i5 gain = ctl_dac_i5[8]
  alter edac_q0 gain = ctl_dac_q0[8]
  alter edac_q1 gain = ctl_dac_q1[8]
  alter edac_q2 gain = ctl_dac_q2[8]
  alter edac_q3 gain = ctl_dac_q3[8]
  alter edac_q4 gain = ctl_dac_q4[8]
  alter edac_q5 gain = ctl_dac_q5[8]
  alter ebank_ib0 gain = ctl_bank_ib0[8]
  alter ebank_ib1 gain = ctl_bank_ib1[8]
  alter ebank_ib2 gain = ctl_bank_ib2[8]
  alter ebank_ib3 gain = ctl_bank_ib3[8]
  alter ebank_qb0 gain = ctl_bank_qb0[8]
  alter ebank_qb1 gain = ctl_bank_qb1[8]
  alter ebank_qb2 gain = ctl_bank_qb2[8]
  alter ebank_qb3 gain = ctl_bank_qb3[8]
ac lin 41 8e9 12e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vin = v(portinp) - v(portinn)
* ngspice counts a source's current from its positive node through the source to its negative
* node, so the current that Vsrcp drives into the port is -i(vsrcp)
let iin = -i(vsrcp)
let vs = v(srcp) - v(srcn)
wrdata filter_ac.txt vi vq vin iin vs
.endc
.end
