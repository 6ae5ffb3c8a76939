* vector_modulator, extracted by Magic: a stand-in for the budget's test, with outp split by wire resistance
.subckt vector_modulator outp outn vdd vss
X8 dqn sign_q outp vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
R1 outp outp_n1 2.5
C1 outp vss 40f $ **FLOATING
C2 outp_n1 vss 0.01p
C3 outn outp.t2 20f
C4 outp outp_n1 7f
C5 outn vss 99f
Rfloat0 net_1 0 1e15
.ends vector_modulator
