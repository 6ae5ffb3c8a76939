* finger case: the cascode XCISP written finger by finger, the other form, by hand
.subckt vector_modulator ip in outp outn vdd vss sign_i sign_ib dac_i0
X0 dip ip_t0 ti_t0 vss sg13_lv_nmos ad=1.9p pd=11.52u as=3.4p ps=22.72u w=10u l=0.13u ng=4 m=0.25
X1 ti_t1 ip_t1 dip vss sg13_lv_nmos ad=1.9p pd=11.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X2 din in_t0 ti_t1 vss sg13_lv_nmos ad=1.9p pd=11.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X3 ti_t2 in_t1 din vss sg13_lv_nmos ad=3.4p pd=22.72u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X4 dip ip_t2 ti_t3 vss sg13_lv_nmos ad=1.9p pd=11.52u as=3.4p ps=22.72u w=10u l=0.13u ng=4 m=0.25
X5 ti_t4 ip_t3 dip vss sg13_lv_nmos ad=1.9p pd=11.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X6 din in_t2 ti_t4 vss sg13_lv_nmos ad=1.9p pd=11.52u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X7 ti_t5 in_t3 din vss sg13_lv_nmos ad=3.4p pd=22.72u as=1.9p ps=11.52u w=10u l=0.13u ng=4 m=0.25
X8_0 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_1 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_2 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_3 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_4 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_5 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_6 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X8_7 outn sign_i dip vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u
X9 outp sign_i din vss sg13_lv_nmos ad=3.8p pd=23.04u as=6.8p ps=45.44u w=20u l=0.13u ng=8
X10 dip sign_ib outp vss sg13_lv_nmos ad=6.8p pd=45.44u as=3.8p ps=23.04u w=20u l=0.13u ng=8
X11 din sign_ib outn vss sg13_lv_nmos ad=6.8p pd=45.44u as=3.8p ps=23.04u w=20u l=0.13u ng=8
X12 ti_t6 dac_i0 ui0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u
X13 ti_t7 dac_i0 ui0 vss sg13_lv_nmos ad=3.8p pd=20.76u as=5.3p ps=31.06u w=20u l=0.13u ng=2
R0 ip ip_t0 2.5
R1 ip_t0 ip_t1 1.25
C0 dip vss 3.1f
C1 ip_t0 in_t0 0.42f
.ends vector_modulator
