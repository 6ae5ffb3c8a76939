* finger case: the I half of a small vector_modulator schematic, written by hand
.subckt vector_modulator ip in outp outn vdd vss sign_i sign_ib dac_i0
XPIP dip ip ti vss sg13_lv_nmos w=10u l=0.13u ng=4
XPIN din in ti vss sg13_lv_nmos w=10u l=0.13u ng=4
XCISP outn sign_i dip vss sg13_lv_nmos w=20u l=0.13u ng=8
XCISN outp sign_i din vss sg13_lv_nmos w=20u l=0.13u ng=8
XCIXP outp sign_ib dip vss sg13_lv_nmos w=20u l=0.13u ng=8
XCIXN outn sign_ib din vss sg13_lv_nmos w=20u l=0.13u ng=8
XSI0 ti dac_i0 ui0 vss sg13_lv_nmos w=30u l=0.13u ng=3
.ends vector_modulator
