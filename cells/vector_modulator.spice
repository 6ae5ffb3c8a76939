* vector_modulator: I and Q pairs on binary DAC tails, sign-select cascodes, spiral load
* Written by gomid netlist (lib/gomid/modulator.tcl) from specs/xband.tcl. Do not edit.
.subckt vector_modulator ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5 bank_ib0 bank_ib1 bank_ib2 bank_ib3 bank_qb0 bank_qb1 bank_qb2 bank_qb3
* I bank at the pair gates
XBI ip in bank_ib0 bank_ib1 bank_ib2 bank_ib3 vss cap_bank
* I pair, drains dip and din, tail ti
XPIP dip ip ti vss sg13_lv_nmos w=150u l=0.13u ng=60
XPIN din in ti vss sg13_lv_nmos w=150u l=0.13u ng=60
* I neutralisers, each gate to the other side's drain
XNIP din ip cap_cmim w=7.375u l=7.375u
XNIN dip in cap_cmim w=7.375u l=7.375u
* I sign cascodes, straight on sign_i and crossed on sign_ib
XCISP outn sign_i dip vss sg13_lv_nmos w=220u l=0.13u ng=88
XCISN outp sign_i din vss sg13_lv_nmos w=220u l=0.13u ng=88
XCIXP outp sign_ib dip vss sg13_lv_nmos w=220u l=0.13u ng=88
XCIXN outn sign_ib din vss sg13_lv_nmos w=220u l=0.13u ng=88
* I DAC, bit k a switch over 2^k unit sources on the reference
XSI0 ti dac_i0 ui0 vss sg13_lv_nmos w=30u l=0.13u ng=3
XDI0 ui0 gdac vss vss sg13_lv_nmos w=117.5u l=0.5u ng=47
XSI1 ti dac_i1 ui1 vss sg13_lv_nmos w=60u l=0.13u ng=6
XDI1 ui1 gdac vss vss sg13_lv_nmos w=235u l=0.5u ng=94
XSI2 ti dac_i2 ui2 vss sg13_lv_nmos w=120u l=0.13u ng=12
XDI2 ui2 gdac vss vss sg13_lv_nmos w=470u l=0.5u ng=188
XSI3 ti dac_i3 ui3 vss sg13_lv_nmos w=240u l=0.13u ng=24
XDI3 ui3 gdac vss vss sg13_lv_nmos w=940u l=0.5u ng=376
XSI4 ti dac_i4 ui4 vss sg13_lv_nmos w=480u l=0.13u ng=48
XDI4 ui4 gdac vss vss sg13_lv_nmos w=1880u l=0.5u ng=752
XSI5 ti dac_i5 ui5 vss sg13_lv_nmos w=960u l=0.13u ng=96
XDI5 ui5 gdac vss vss sg13_lv_nmos w=3760u l=0.5u ng=1504
* Q bank at the pair gates
XBQ qp qn bank_qb0 bank_qb1 bank_qb2 bank_qb3 vss cap_bank
* Q pair, drains dqp and dqn, tail tq
XPQP dqp qp tq vss sg13_lv_nmos w=150u l=0.13u ng=60
XPQN dqn qn tq vss sg13_lv_nmos w=150u l=0.13u ng=60
* Q neutralisers, each gate to the other side's drain
XNQP dqn qp cap_cmim w=7.375u l=7.375u
XNQN dqp qn cap_cmim w=7.375u l=7.375u
* Q sign cascodes, straight on sign_q and crossed on sign_qb
XCQSP outn sign_q dqp vss sg13_lv_nmos w=220u l=0.13u ng=88
XCQSN outp sign_q dqn vss sg13_lv_nmos w=220u l=0.13u ng=88
XCQXP outp sign_qb dqp vss sg13_lv_nmos w=220u l=0.13u ng=88
XCQXN outn sign_qb dqn vss sg13_lv_nmos w=220u l=0.13u ng=88
* Q DAC, bit k a switch over 2^k unit sources on the reference
XSQ0 tq dac_q0 uq0 vss sg13_lv_nmos w=30u l=0.13u ng=3
XDQ0 uq0 gdac vss vss sg13_lv_nmos w=117.5u l=0.5u ng=47
XSQ1 tq dac_q1 uq1 vss sg13_lv_nmos w=60u l=0.13u ng=6
XDQ1 uq1 gdac vss vss sg13_lv_nmos w=235u l=0.5u ng=94
XSQ2 tq dac_q2 uq2 vss sg13_lv_nmos w=120u l=0.13u ng=12
XDQ2 uq2 gdac vss vss sg13_lv_nmos w=470u l=0.5u ng=188
XSQ3 tq dac_q3 uq3 vss sg13_lv_nmos w=240u l=0.13u ng=24
XDQ3 uq3 gdac vss vss sg13_lv_nmos w=940u l=0.5u ng=376
XSQ4 tq dac_q4 uq4 vss sg13_lv_nmos w=480u l=0.13u ng=48
XDQ4 uq4 gdac vss vss sg13_lv_nmos w=1880u l=0.5u ng=752
XSQ5 tq dac_q5 uq5 vss sg13_lv_nmos w=960u l=0.13u ng=96
XDQ5 uq5 gdac vss vss sg13_lv_nmos w=3760u l=0.5u ng=1504
* DAC reference on iref: pair replica, switch and unit, gate line gdac from a follower on rppd
XRC iref vcm rc vss sg13_lv_nmos w=5u l=0.13u ng=2
XRS rc vdd rs vss sg13_lv_nmos w=30u l=0.13u ng=3
XREF rs gdac vss vss sg13_lv_nmos w=117.5u l=0.5u ng=47
XFOL vdd iref gdac vss sg13_lv_nmos w=1u l=1u ng=1
XRFOL gdac vss vss rppd w=1u l=60u b=0
* Replica of pair and tail, diode on irep over rppd; vcm through rppd to the filter's centre taps
XREP irep irep rep vss sg13_lv_nmos w=5u l=0.13u ng=2
XRREP rep vss vss rppd w=1u l=9.97u b=0
XRISO irep vcm vss rppd w=1u l=10u b=0
* Output spiral, centre tap at vdd, and rppd to vdd for the match
XLOUT outp vdd outn vss inductor3 w=4u s=2.1u d=74.17u nr_r=2
XRLP outp vdd vss rppd w=4u l=9.975u b=0
XRLN outn vdd vss rppd w=4u l=9.975u b=0
.ends vector_modulator
