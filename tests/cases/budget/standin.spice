* Stand-in vector_modulator for the budget's simulation test: two cascodes on outp, one turned round, each over
* 500 ohm, wiring capacitors of known value, and a spiral and rppd loads that the budget takes out
.subckt vector_modulator ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb dac_i0 dac_i1 dac_q0 dac_q1
Rrep irep vss 5k
Rvcm irep vcm 1k
Rref iref vss 10k
XC1 outp sign_i dip vss sg13_lv_nmos w=10u l=0.13u ng=4
Rd1 dip vss 500
XC2 dqn sign_q outp vss sg13_lv_nmos ad=2.65p pd=13.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4
Rd2 dqn vss 500
Cg outp vss 30f
Cv outp vdd 10f
Cx outp outn 20f
Cd outp dip 15f
Cs outp sign_ib 5f
XLOUT outp vdd outn vss inductor3 w=4u s=2.1u d=74.11u nr_r=2 cpar=0
CLOUTA outp vss 10.5f
CLOUTB outn vss 10.5f
CLOUTC vdd vss 21f
XRLP outp vdd vss rppd w=4u l=10u b=0
XRLN outn vdd vss rppd w=4u l=10u b=0
.ends vector_modulator
