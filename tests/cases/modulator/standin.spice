* Stand-in vector_modulator for the path characterisation test: 10 mS from the I gates into each output, 100 ohm
* per side to vdd and 100 fF on each gate, whatever the code. Ideal sources, for a test only. A kit pair on vcm
* over two switched resistors gives the I tail a current that rises with the code.
.subckt vector_modulator ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb dac_i0 dac_i1 dac_q0 dac_q1
Rrep irep vss 5k
Rvcm irep vcm 1k
Rref iref vss 10k
Cip ip vss 100f
Cin in vss 100f
Gp vdd outp ip in 10m
Gn outn vdd ip in 10m
Rp outp vdd 100
Rn outn vdd 100
XPIP vdd vcm ti vss sg13_lv_nmos w=2u l=0.13u ng=1
XPIN vdd vcm ti vss sg13_lv_nmos w=2u l=0.13u ng=1
XSI0 ti dac_i0 ui0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XSI1 ti dac_i1 ui1 vss sg13_lv_nmos w=2u l=0.13u ng=1
Rui0 ui0 vss 20k
Rui1 ui1 vss 10k
.ends vector_modulator
