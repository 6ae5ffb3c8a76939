* Loaded vector_modulator for the budget's netlist tests: two cascodes on outp, one of them turned round, wiring
* capacitors, the spiral with the extraction's capacitors for it, and rppd loads
.subckt vector_modulator outp outn vdd vss sign_i sign_q dip dqn
XC1 outp sign_i dip vss sg13_lv_nmos w=10u l=0.13u ng=4
XC2 dqn sign_q outp vss sg13_lv_nmos ad=2.65p pd=13.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4
XC3 outn sign_i dqn vss sg13_lv_nmos w=10u l=0.13u ng=4
C1 outp vss 30f
C2 vdd outp 0.01p
C3 outp outn 20f
C4 dip outp 15f $ **FLOATING
C5 outp
+ sign_i 5f
C6 outn vss 30f
XLOUT outp vdd outn vss inductor3 w=4u s=2.1u d=74.11u nr_r=2 cpar=0
CLOUTA outp vss 10.5f
CLOUTB outn vss 10.5f
CLOUTC vdd vss 21f
XRLP vdd outp vss rppd l=10.835u w=4u postsim=1
XRLN outn vdd vss rppd l=10.835u w=4u postsim=1
XRREP dip vss vss rppd w=1u l=9.97u b=0
.ends vector_modulator
.subckt other outp vss
C1 outp vss 1p
.ends other
