* Stand-in vector modulator for bench tests, 6 DAC bits
* Ideal B-sources: a test case only, never a signed-off cell.
.subckt vector_modulator ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5

* Reference inputs of 6 kohm each, the replica's level driving the pair gate bias
Rref iref vss 6k
Rrep irep vss 6k
Bvcm vcmdrive vss V = v(irep, vss)
Rvcm vcmdrive vcm 10

* Supply current besides the references, the same in every state: 5 mA at 1.2 V
Rsupply vdd vss 240

* Path weights: sign from the complementary pair, magnitude from the binary code over 63
Bweighti weighti vss V = (v(sign_i, sign_ib) / v(vdd, vss)) *
+ (v(dac_i0, vss) + 2 * v(dac_i1, vss) + 4 * v(dac_i2, vss) + 8 * v(dac_i3, vss)
+ + 16 * v(dac_i4, vss) + 32 * v(dac_i5, vss)) / (63 * v(vdd, vss))
Bweightq weightq vss V = (v(sign_q, sign_qb) / v(vdd, vss)) *
+ (v(dac_q0, vss) + 2 * v(dac_q1, vss) + 4 * v(dac_q2, vss) + 8 * v(dac_q3, vss)
+ + 16 * v(dac_q4, vss) + 32 * v(dac_q5, vss)) / (63 * v(vdd, vss))

* Each pair compresses as tanh, with a knee of 0.6 V scaled by 0.5 + 0.5 |weight|, so small paths compress first
Bswingi swingi vss V = 0.6 * (0.5 + 0.5 * abs(v(weighti, vss)))
Bswingq swingq vss V = 0.6 * (0.5 + 0.5 * abs(v(weightq, vss)))
Bsum sum vss V = v(weighti, vss) * v(swingi, vss) * tanh(v(ip, in) / v(swingi, vss))
+ + v(weightq, vss) * v(swingq, vss) * tanh(v(qp, qn) / v(swingq, vss))

* 12.5 mS into 75 ohm per side, outputs at vdd in DC
Rloadp outp vdd 75
Rloadn outn vdd 75
Boutp vss outp I = 6.25m * v(sum, vss)
Boutn vss outn I = -6.25m * v(sum, vss)
.ends vector_modulator
