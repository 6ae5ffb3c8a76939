* merge_case: a deck written by hand in the form of Magic's ngspice output, resistance run
* The net d is split by its wire resistors into d, d.t0 and d.t1, which the dummy X8 spans

.subckt merge_case d g h s vss
X0 d.t0 g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X1 d.t0 g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X2 s g d.t0 vss sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=3.5u w=2u l=0.13u
X3 d.t0 h s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X4 d.t1 g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X5 h g h vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X6 h g h vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X7 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X8 d.t1 d d.t0 vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
R0 d d.t0 0.5
R1 d.t0 d.t1 2
.ends
