* cap_bank: binary gate-capacitance units on each side of one differential input
* Written by gomid netlist (lib/gomid/banks.tcl) from specs/xband.tcl. Do not edit.
* bbk low inverts the 2^k units of bit k on p and on n, so each adds its gate capacitance
.subckt cap_bank p n bb0 bb1 bb2 bb3 vss
XUP0_0 bb0 p bb0 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN0_0 bb0 n bb0 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP1_0 bb1 p bb1 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP1_1 bb1 p bb1 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN1_0 bb1 n bb1 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN1_1 bb1 n bb1 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP2_0 bb2 p bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP2_1 bb2 p bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP2_2 bb2 p bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP2_3 bb2 p bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN2_0 bb2 n bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN2_1 bb2 n bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN2_2 bb2 n bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN2_3 bb2 n bb2 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_0 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_1 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_2 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_3 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_4 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_5 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_6 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUP3_7 bb3 p bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_0 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_1 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_2 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_3 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_4 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_5 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_6 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
XUN3_7 bb3 n bb3 vss sg13_lv_nmos w=0.79u l=0.5u ng=1
.ends cap_bank
