* finger case: the pair merged into one instance a device, junctions summed, the other form, by hand
.subckt vector_modulator ip in outp outn vdd vss sign_i sign_ib dac_i0
X0 dip ip ti vss sg13_lv_nmos ad=1.9p pd=11.52u as=2.65p ps=17.12u w=10u l=0.13u ng=4
X2 din in ti vss sg13_lv_nmos ad=1.9p pd=11.52u as=2.65p ps=17.12u w=10u l=0.13u ng=4
X8 outn sign_i dip vss sg13_lv_nmos ad=3.8p pd=23.04u as=6.8p ps=45.44u w=20u l=0.13u ng=8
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
