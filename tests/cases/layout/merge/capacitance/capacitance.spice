* merge_case: a deck written by hand in the form of Magic's ngspice output, capacitance run
* For the finger merge: X0 to X2 in parallel with X2 turned round,
* X3 on another gate, X4 on a drain node of its own in the resistance run, X5 and X6 with source and drain on h,
* the dummy X7, and X8 with drain, gate and source on d, a dummy beside a pair

.subckt merge_case d g h s vss
X0 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X1 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X2 s g d vss sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=3.5u w=2u l=0.13u
X3 d h s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X4 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u
X5 h g h vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X6 h g h vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X7 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
X8 d d d vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u
C0 d vss 3f
C1 g vss 1f
C2 d g 0.5f
.ends
