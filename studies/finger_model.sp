* Finger model study: one pair device of 60 fingers against its 60 fingers one by one, at 10 GHz
*
* The I and Q pair devices (XPIP and its kind, sg13_lv_nmos w=150u l=0.13u ng=60) are drawn as fingers of 2.5 um
* in two interleaved PCells. The own extraction writes each finger of a pair device as an instance of its own,
* because each finger's gate and source land on their own nodes of the gate and tail wiring's resistance network.
* Without those resistors, it merges parallel fingers into one instance with w, ng, ad, as, pd and ps summed, as
* it does for the cascodes. This deck puts six forms of one device side by side at the pair's bias:
*
*   card      w=150u ng=60 as the schematic writes it, the kit computing the junctions
*   merged    w=150u ng=60 with the drawn junctions summed, as merge() writes parallel fingers
*   fingers   60 instances of w=2.5u, each with the junctions that Magic gives a finger of the drawn pair
*   bare      60 instances of w=2.5u without junctions, so the kit gives each finger two end strips
*   unsummed  w=150u ng=60 with the junctions of one inner finger only
*   shares    60 instances of w=150u ng=60 m=1/60, each with its finger's junctions times 60, so that every finger
*             keeps its own nodes while the kit sees a device of 60 fingers
*
* Drawn junctions of a finger: half of a shared strip on each side (0.475p, 2.88u), and a whole end strip of
* 0.34 um (0.85p, 5.68u) on the source side of the two fingers that end a PCell (here fingers 1 and 31).
* Bias from the sizing at tt and 27 C: source on the tail line (0.18983 V), drain 0.5 V, bulk 0 and the gate set so
* that the card carries the drain current of 2.4 mA. Every form shares the gate and drain bias.
*
* Run from the project root with PDK_ROOT set, on one thread:
*   OMP_NUM_THREADS=1 ngspice -b studies/finger_model.sp
* The deck loads the kit's PSP models itself, so no .spiceinit is needed.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.options rshunt=1e12

* Bias
Vgate gbias 0 dc 0.8
Vdrain dbias 0 dc 0.5
Vtail s 0 dc 0.18983

* Each form behind its own gate and drain source, which carry the AC drive
Vgcard gcard gbias dc 0 ac 0
Vdcard dcard dbias dc 0 ac 0
Vgmerged gmerged gbias dc 0 ac 0
Vdmerged dmerged dbias dc 0 ac 0
Vgfingers gf gbias dc 0 ac 0
Vdfingers df dbias dc 0 ac 0
Vgbare gk gbias dc 0 ac 0
Vdbare dk dbias dc 0 ac 0
Vgunsummed gunsummed gbias dc 0 ac 0
Vdunsummed dunsummed dbias dc 0 ac 0
Vgshares gs gbias dc 0 ac 0
Vdshares ds dbias dc 0 ac 0

* Card and merged forms
Xcard dcard gcard s 0 sg13_lv_nmos w=150u l=0.13u ng=60
Xmerged dmerged gmerged s 0 sg13_lv_nmos w=150u l=0.13u ng=60 ad=28.5p as=29.25p pd=172.8u ps=178.4u
Xunsummed dunsummed gunsummed s 0 sg13_lv_nmos w=150u l=0.13u ng=60 ad=0.475p as=0.475p pd=2.88u ps=2.88u

* Fingers as drawn, odd ones written drain first and even ones turned, as Magic writes them
XF1 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.85p ps=5.68u
XF2 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF3 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF4 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF5 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF6 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF7 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF8 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF9 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF10 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF11 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF12 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF13 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF14 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF15 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF16 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF17 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF18 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF19 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF20 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF21 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF22 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF23 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF24 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF25 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF26 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF27 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF28 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF29 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF30 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF31 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.85p ps=5.68u
XF32 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF33 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF34 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF35 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF36 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF37 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF38 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF39 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF40 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF41 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF42 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF43 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF44 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF45 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF46 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF47 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF48 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF49 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF50 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF51 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF52 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF53 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF54 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF55 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF56 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF57 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF58 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF59 df gf s 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u
XF60 s gf df 0 sg13_lv_nmos w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u

* Fingers without junctions
XK1 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK2 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK3 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK4 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK5 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK6 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK7 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK8 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK9 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK10 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK11 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK12 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK13 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK14 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK15 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK16 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK17 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK18 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK19 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK20 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK21 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK22 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK23 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK24 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK25 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK26 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK27 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK28 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK29 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK30 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK31 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK32 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK33 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK34 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK35 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK36 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK37 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK38 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK39 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK40 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK41 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK42 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK43 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK44 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK45 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK46 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK47 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK48 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK49 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK50 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK51 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK52 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK53 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK54 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK55 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK56 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK57 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK58 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u
XK59 dk gk s 0 sg13_lv_nmos w=2.5u l=0.13u
XK60 s gk dk 0 sg13_lv_nmos w=2.5u l=0.13u

* Fingers as shares of the whole device, junctions of each finger times 60
XS1 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=51p ps=340.8u
XS2 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS3 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS4 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS5 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS6 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS7 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS8 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS9 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS10 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS11 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS12 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS13 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS14 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS15 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS16 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS17 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS18 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS19 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS20 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS21 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS22 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS23 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS24 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS25 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS26 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS27 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS28 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS29 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS30 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS31 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=51p ps=340.8u
XS32 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS33 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS34 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS35 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS36 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS37 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS38 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS39 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS40 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS41 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS42 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS43 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS44 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS45 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS46 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS47 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS48 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS49 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS50 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS51 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS52 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS53 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS54 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS55 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS56 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS57 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS58 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS59 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u
XS60 ds gs s 0 sg13_lv_nmos w=150u l=0.13u ng=60 m={1/60} ad=28.5p pd=172.8u as=28.5p ps=172.8u

.control
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
pre_set num_threads=1
set numdgt = 7
set forms = ( card merged fingers bare unsummed shares )

* Find the gate voltage that gives the card 2.4 mA
dc vgate 0.5 1.0 1m
let card_id = -i(vdcard)
meas dc gate_volts find v(gbias) when card_id=2.4e-3
alter vgate dc = $&gate_volts
op
foreach form $forms
  let drain_amps_$form = -i(vd$form)
  print drain_amps_$form
end

* Gate drive: gate admittance and gm, each form against the card in percent. The device and its parameter
* go to alter apart, because @vg$form[acmag] would read [acmag] as an index of the variable form.
foreach form $forms
  alter vg$form acmag = 1
end
ac dec 1 100e6 10e9
let omega = 2 * pi * frequency
let card = -i(vgcard)
foreach form $forms
  let gate = -i(vg$form)
  let drain = -i(vd$form)
  let gate_siemens_$form = real(gate[2])
  let gate_farad_$form = imag(gate[2]) / real(omega[2])
  let gate_farad_100mhz_$form = imag(gate[0]) / real(omega[0])
  let gm_100mhz_$form = real(drain[0])
  let gate_siemens_percent_$form = 100 * (real(gate[2]) / real(card[2]) - 1)
  let gate_farad_percent_$form = 100 * (imag(gate[2]) / imag(card[2]) - 1)
  print gate_siemens_$form gate_farad_$form gate_siemens_percent_$form gate_farad_percent_$form
  print gate_farad_100mhz_$form gm_100mhz_$form
end

* Drain drive: drain admittance and the gate-drain capacitance
foreach form $forms
  alter vg$form acmag = 0
  alter vd$form acmag = 1
end
ac dec 1 100e6 10e9
let omega = 2 * pi * frequency
let card = -i(vdcard)
foreach form $forms
  let drain = -i(vd$form)
  let gate = -i(vg$form)
  let drain_siemens_$form = real(drain[2])
  let drain_farad_$form = imag(drain[2]) / real(omega[2])
  let gate_drain_farad_$form = -imag(gate[2]) / real(omega[2])
  let drain_siemens_percent_$form = 100 * (real(drain[2]) / real(card[2]) - 1)
  let drain_farad_percent_$form = 100 * (imag(drain[2]) / imag(card[2]) - 1)
  print drain_siemens_$form drain_farad_$form drain_siemens_percent_$form drain_farad_percent_$form
  print gate_drain_farad_$form
end
.endc

.end
