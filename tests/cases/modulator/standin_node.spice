* Stand-in vector_modulator for the output node test: 100 ohm and 50 fF on each output, the same transconductors
* and gates as the path stand-in. Ideal sources, for a test only.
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
Cop outp vss 50f
Con outn vss 50f
.ends vector_modulator
