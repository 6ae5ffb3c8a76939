# Design report

This report gives the values that gomid chose for the default specification (specs/xband.tcl)
and the figures that the runs measured. Each figure names the run that made it. The runs are
`make size` (the sizing printout, which `make` runs after `make tables`), `make test` (the tcltest suite, whose ngspice runs print
their figures as they go) and `signoff run signoff/phase_shifter.toml` (the sign-off run, with
its report in build/signoff/phase_shifter/report.json and spec/values.csv beside it).

## Quadrature filter

### Sizing

The filter is a two-stage RC polyphase filter of rppd and cap_cmim, driven differentially, with
an inductor3 spiral across each output pair. The spirals' centre taps are the ports bias_i and
bias_q, which will carry the pair gate bias from the modulator's replica.

The default specification now sizes the filter for a load of 380 fF a side, the drawn
modulator's input (section Output gain attempts). The figures of this chapter come from the runs
that they name, which sized it for 244 fF, unless a figure says otherwise.

The size step first takes the kit's RC spread from ngspice runs of the sized rppd and cmim at
typ, wcs and bcs and at -40, 27 and 125 C, with the wiring resistance in series. The rppd's
contact ends (17.5 ohm at w 4 um) follow neither the sheet corner nor its temperature
coefficient, so at 0.81 um the wcs resistor is x1.0750 of typ where the sheet alone gives
x1.1000 (test filter-spread-2). Over every pairing of resistor and capacitor corner and
temperature RC spans x0.828 to x1.195 of typ at 27 C, and the band of 8 to 12 GHz becomes 6.62 to
14.34 GHz. The poles that minimise the worst ideal quadrature error over that band, by equation
(2) of the reference paper (section III-A), lie at 7.43 and 12.79 GHz with a floor of 2.09 deg.

The stage resistance comes from a study on the sizing's own nodal model of the two-stage filter
with the spirals, the 50 ohm source, the 190 fF load and the wiring of the trial extraction.
The load is the modulator's mean input capacitance over the codes in use (189.8 fF a side,
`make size`). The
table is the one that `make size` printed for this release. S21 is taken at 10 GHz, S11 is the
worst over the band at the three corners, and the error per fF is the growth of the worst
quadrature error per fF of extra load on I+ at tt. The last column is the largest bank unit
that keeps the filter row of 4 deg with 1 deg left for layout asymmetry, for a residue of one
unit.

| stage R (ohm) | S21 tt (dB) | S21 slow (dB) | S21 fast (dB) | S11 worst (dB) | error (deg/fF) | bank unit (fF) |
|---|---|---|---|---|---|---|
| 70 | -5.35 | -5.89 | -4.88 | -4.74 | 0.110 | 7.47 |
| 80 | -4.60 | -5.14 | -4.14 | -5.22 | 0.124 | 6.87 |
| 90 | -3.98 | -4.54 | -3.52 | -5.64 | 0.138 | 6.32 |
| 100 | -3.46 | -4.03 | -2.99 | -6.00 | 0.151 | 5.83 |
| 110 | -3.03 | -3.62 | -2.55 | -6.30 | 0.165 | 5.36 |
| 120 | -2.67 | -3.28 | -2.17 | -6.55 | 0.178 | 4.91 |
| 130 | -2.37 | -3.00 | -1.86 | -6.74 | 0.190 | 4.52 |
| 140 | -2.11 | -2.76 | -1.58 | -6.89 | 0.202 | 4.20 |

The filter's gain moves the mean gain and the input P1dB of the phase shifter by the same dB in
opposite senses, so the sizing holds the filter at the -3 dB that the gain budget gives it at the
slow corner, where the mean gain is lowest. It takes the least stage resistance that reaches
that, 130 ohm, because the error per fF of load imbalance and so the bank's residue grow with
the resistance. The capacitor banks must then keep one unit at 4.5 fF or less. None of the
candidates reaches the 10 dB input return loss of the stretch row. An input match is the
alternative and is not built.

The sizing then draws and extracts the sized cell twice under build/xband/tune/ and sizes again
with what the wiring adds: 38.4 fF on each output and 32.6 fF on each input (the extracted
against the schematic netlist, by an ngspice AC run at 9.80 GHz), and 8.2, 6.5, 4.8 and 6.4 ohm
in series with R1, R2, C1 and C2 (`make size`, second trial). The rppd are shortened by that
resistance, and the spiral resonates the output node with its wiring at the band's geometric
centre.

| part | value (`make size`) |
|---|---|
| stage 1 R | rppd w 4 um, l 1.605 um, 121.67 ohm, 129.85 ohm with its wiring |
| stage 1 C | cmim 10.435 x 10.435 um, 165.0 fF |
| stage 2 R | rppd w 4 um, l 1.635 um, 123.62 ohm, 130.12 ohm with its wiring |
| stage 2 C | cmim 7.935 x 7.935 um, 95.7 fF |
| spiral | inductor3, w 4 um, s 2.1 um, d 149.00 um, 2 turns, outer 169.2 um |
| spiral L | 1.534 nH between its ends, resonating 190 fF of load, 38.4 fF of wiring, stage 2 C and its own end C at 9.80 GHz |
| spiral R | 9.64 ohm at 27 C (Q 10 at 10 GHz) |
| spiral C | 79.4 fF to substrate in all |
| metal-only Q | 18.7 at 10 GHz and 27 C, above the stated 10 |
| boost | 7.47 dB at the centre, the model with and without the spirals |

The spiral is the smallest legal inductor3 drawing among two and four turns of 4, 5 and 6 um.
Odd turns of inductor3 draw a coil that breaks TM2.b and that the kit's LVS deck reads with a
space of 0.

### Spiral model

No field solver is installed, so each spiral is the kit's inductor3 PCell with the project's own
lumped subcircuit of the same name in models/spiral.inc. The inductance comes from the geometry
by the current-sheet expression of Mohan et al., the series R from the stated Q of 10 at 10 GHz
and 27 C with TopMetal2's 3800 ppm/K from the kit's process specification (the landed model used
3500 ppm/K), and the capacitance to substrate from TopMetal2's area and edge figures in the
kit's Magic rules (3.233 aF/um2 and 31.175 aF/um). A quarter of the capacitance sits at each end
and half at the centre tap.

The sizing refuses a stated Q above what the metal of the drawn spiral allows. That metal-only Q
counts the TopMetal2 turns, the TopMetal1 underpass and leads and the TopVia2 arrays as the
PCell draws them, with the skin effect at the stated frequency, and leaves out current crowding
and substrate loss, so it is an upper bound.

| check (`make test`) | result |
|---|---|
| inductor2 default drawing against the PCell's estimate of 33.303 pH | 35.24 pH, x1.058 |
| inductor3 default drawing against the PCell's estimate of 221.5 pH | x0.966 |
| L and C of the model in ngspice against the Tcl expressions | within 1 % |
| Q at 10 GHz and 27 C in ngspice | 10.00 |
| R at -40 C and 125 C against 27 C in ngspice | x0.7454 and x1.3724 (Q about 13.4 and 7.3) |
| metal of the landed drawing (w 4, d 156.46 um, 2 turns) at DC and 27 C | turns 3.005 ohm, leads and underpass 0.415 ohm, vias 1.1 ohm |
| metal-only Q of that drawing at 10 GHz and 27 C | 19.15 (5.339 ohm) |
| metal lengths of the model against the PCell's drawing, 2 turns of 4 um | TopMetal2 1092.9 against 1089.5 um, TopMetal1 102.3 against 102.2 um |

### Layout and extraction

layout/quad_filter.py draws the cell from the sizing JSON with SG13_dev PCells and its own
routing. The four phases sit in a pinwheel, each a quarter turn of the last, so every middle
node sees the same wiring. The inputs enter on TopMetal2 at the left, the I spiral lies above
the core and the Q spiral below it (its mirror image), and the outputs leave at the right, each
pair side by side. A keep-out of 20 um around each spiral holds only its own feeds. The cell
measures 158,134 um2 (sign-off run, quad_filter.area_um2), against 183,070 um2 for the 120 ohm
filter of the previous release, because the 1.53 nH spiral is smaller.

Every via array in a series path was widened, and all four phases are drawn alike.

| array | before (cuts) | after (cuts) |
|---|---|---|
| resistor towers, each of Via1 to Via4 | 20 | 40 |
| resistor towers, TopVia1 | 4 | 8 |
| R1 input tower, TopVia2 | 1 | 4 |
| C1 bottom-plate jumper, TopVia1 and TopVia2 | 4 and 1 | 9 and 4 |
| `in` lane bridge, TopVia2 on each of its two jumpers | 1 | 3 |
| `ip` and `qp` port branches, TopVia1 on each of their two jumpers | 4 | 9 |

The `in` bridge stays one column wide, because the shield and the `qn` lane leave no room for a
wider pad.

Magic cannot extract a spiral, so the cell names the project's own extraction as `extracted`.
layout/extract.py cuts the spirals down to their terminals in a copy of the GDS and runs Magic on
the rest twice. It takes the cell, its ports, its spirals and the number of devices Magic must find
from the sizing JSON, and names the filter's middle nets as the schematic does only where that JSON
asks for it (quad_filter_middles). The resistance run gives the wiring's resistors, with a node
under each spiral pin where the spiral is attached. The capacitance run gives the capacitances,
because Magic's resistance run counts a labelled net's capacitance twice and drops the couplings of
the middle nets. Each net's capacitance is spread over its resistance nodes in the proportion that
Magic gives them. The rppd are written with postsim=1, so that the kit's model leaves their
contacts to the extraction. Each spiral is an inductor3 instance with cpar=0, and its own
capacitance is written as explicit capacitors, so it is counted once.

| item (sign-off run) | result |
|---|---|
| drc | no violation (antennas and density not run) |
| lvs | 18 devices and 9 ports match, through the kit's KLayout deck |
| pex | 427.2 fF and 396 resistors of wiring |

The test layout-resistance-2 counts the cuts and squares of R2's output tower of phase 0 in a
test sizing's GDS and compares them with the extraction: 3.591 ohm by hand against 3.598 ohm
extracted (`make test`).

### Figures

The filter bench (benches/filter.sp) drives the extracted filter from 50 ohm per side with 1 V
of differential EMF, loads each output with 190 fF, and holds the centre taps at 0.6 V. Its post
script (benches/filter_post.tcl) takes the worst over 8 to 12 GHz and the gain at 10 GHz. The
previous release's figures come from its sign-off run (120 ohm, 130 fF of load).

| figure (sign-off run) | tt | slow | fast | limit | previous tt, slow, fast |
|---|---|---|---|---|---|
| filter.iq_phase_error_deg | 2.1646 | 2.2060 | 2.5021 | 4 max | 2.1174, 2.1614, 2.5836 |
| filter.iq_amplitude_error_db | 0.0600 | 0.0374 | 0.0810 | 1.0 max | 0.0654, 0.0424, 0.0835 |
| filter.input_return_loss_db | 6.34 | 6.43 | 6.26 | no row | 6.14, 6.21, 6.08 |
| filter.mid_gain_db (S21 at 10 GHz) | -2.84 | -3.42 | -2.38 | no row | -2.71, -3.20, -2.33 |

The equal_stages fault, which gives stage 2 the R and C of stage 1, was caught by
filter_phase_balance with 10.68 deg at the slow corner (values from 1.82 to 10.68 deg, two
corners outside; sign-off run, faults).

The extracted filter's S21 at tt, from the same bench tables, peaks at 9.7 GHz, where the spirals
were tuned for 9.80 GHz with the extracted wiring. The same bench on the schematic
(`signoff sim signoff/phase_shifter.toml filter --corner tt --schematic`), which lacks the
38.4 fF of wiring that the spirals were tuned for, peaks at 10.3 GHz.

| S21 at tt | 8 GHz | 10 GHz | 12 GHz | peak |
|---|---|---|---|---|
| extracted | -5.23 dB | -2.84 dB | -5.17 dB | -2.79 dB at 9.7 GHz |
| schematic | -5.28 dB | -1.87 dB | -3.15 dB | -1.80 dB at 10.3 GHz |

The sizing's model predicted -2.37, -3.00 and -1.86 dB at 10 GHz, and 2.13, 2.11 and 2.15 deg, at
tt, slow and fast (`make size`). The extraction reads 0.4 to 0.5 dB lower, so the slow corner
lands 0.42 dB under the -3 dB that the choice of 130 ohm aimed at, and the fast corner's phase
error is 0.35 deg above the model's. The input return loss misses the 10 dB of the stretch row
by about 3.6 dB.

### Invariants and studies (`make test`)

The invariant tests size the default specification without a trial layout, which gives 110 ohm
stages (S21 -2.81 dB at slow in the model without wiring), so they judge that sizing and not the
signed-off one.

| test | result |
|---|---|
| invariant 1, equation (1) against an AC run, ideal R, C and L | 0.0000 dB, 0.0000 deg |
| invariant 1, kit rppd and cmim with an ideal L | 0.013 dB, 0.260 deg |
| invariant 1, kit devices and the lumped spiral, equation (1) with the spiral's impedance and end C | 0.017 dB, 0.212 deg |
| invariant 1, kit devices and the lumped spiral, equation (1) for a lossless L | 1.09 dB, 11.3 deg, a listed miss (limit 0.2 dB and 1 deg) |
| invariant 2, boosted against conventional I/Q phase, kit devices | 0.0000 deg apart, I boosted by up to 6.39 dB |
| the sizing's model against ngspice on the sized filter at tt | S21 at 10 GHz -2.284 against -2.319 dB, S11 -6.765 against -6.738 dB, I/Q 2.107 against 2.107 deg |
| the model's boost at 10 GHz against the boosted and conventional runs | 6.380 against 6.380 dB |
| I-versus-Q load sensitivity at tt, 5 fF more on I+ | 0.170 deg/fF by ngspice, 0.171 in the study's model |
| RC spread runs against the hand values at typ and 27 C | rppd 4 x 1.27 um 99.803 against 99.926 ohm, cmim 12 um 217.92 against 217.92 fF |
| wiring capacitance of a netlist with 10 fF added on ip and 7 fF on inp | 9.998 and 7.000 fF |

Invariant 1 with the lossless L misses because the test leaves out the spiral's series R and end
capacitance. With them, the same run holds equation (1). Invariant 2 holds exactly, because equal
loads on the four outputs leave the I/Q ratio of equation (2) unchanged.

## gm/ID tables

`make tables` writes one table a corner of cornerMOSlv.lib (tt, ss, ff, sf and fs) from one
ngspice process each. All seven lengths (0.13 to 1.0 um) are instances of sg13_lv_nmos (W 10 um,
ng 4) on the same swept gate, drain and bulk sources, and the control script loops over -40, 27
and 125 C and VSB of 0, 0.2, 0.4 and 0.6 V around one nested DC sweep (VGS in 20 mV steps, VDS in
40 mV steps, 0 to 1.32 V). A table holds 191,352 rows and 22.5 MB. The capacitances are totals,
because PSP reports the overlaps apart: at W 10 um, L 0.13 um, ng 4 and VGS = VDS = 0.6 V its
intrinsic cgg is 3.71 fF, cgsol 4.83 fF and cgdol 4.56 fF.

| check (`make test`, tests/gmid.test) | result |
|---|---|
| table against an AC run (100 MHz), tt, 27 C, L 0.13 um, VSB 0, VGS = VDS = 0.6 V | cgg 13.101 against 13.101 fF, gm 2.2081 against 2.2081 mS |
| table against an AC run, ss, 125 C, L 0.5 um, VSB 0.4 V, VDS 0.2 V, VGS 0.56 V | cgg 43.759 against 43.759 fF, gm 0.69773 against 0.69773 mS |
| invariant 3 on the five tables | no violation |
| lookup at gm/ID 10, 2.5 mA, tt, 27 C, L 0.13 um, VSB 0.2 V, VDS 0.3 V | W 116.73 um, VGS 0.6405 V, VDSAT 0.1971 V, cgg 159.3 fF |

Invariant 3 is tested as written in the test: on every line of corner, temperature, L, VSB and
VDS > 0, ID rises strictly with VGS, and gm/ID falls strictly between neighbouring points that
both carry 1 uA at 10 um or more. A hand-made table that breaks either order and a garbled one
fail it.

The AC run sees the drain's capacitance larger than the table's cdd by rg cgd gm (1.6 % at the
tt point, rg 10.02 ohm), because PSP's gate resistance couples the driven drain. The table keeps
the device's own cdd.

One process a corner against one process a length, timed as whole processes in paired runs
(three after a warm-up, `gomid tables -j 2` against `gomid tables -per-length -j 2`, from empty
run folders, on this machine while other ngspice runs shared it):

| figure | one a corner | one a length | ratio |
|---|---|---|---|
| wall time, median (s) | 21.98 | 30.36 | 0.693 (0.684 to 0.780) |
| processor time, median (s) | 29.56 | 42.73 | 0.662 |

About 10 to 12 s of the 22 s is the Tcl conversion of the tables, which the two forms share.

## Vector modulator

### Circuit and sizing

The cell vector_modulator holds an I and a Q differential pair, each on a binary DAC tail, with
two sign-select cascode pairs a path: the straight pair conducts on sign_i (or sign_q) and sends
the p drain to outn, so the path does not invert, and the crossed pair conducts on the
complement. An inductor3 spiral across the outputs with its centre tap at vdd is the load, with
an rppd from each output to vdd. A replica of the pair at its full-code current density, over
an rppd, sets the pair gate bias vcm, which goes out through an isolating rppd to the filter's
centre taps. The DAC reference copies one DAC branch (a pair-density device on vcm, an on switch
and a unit) and drives the gate line through a follower. The cell holds kit devices only and no
m= (test modulator-netlist-1).

| pin | function |
|---|---|
| ip, in, qp, qn | pair gates, from the filter outputs |
| outp, outn | outputs, at vdd in DC |
| vdd, vss | supply |
| vcm | pair gate bias out, to the filter's centre taps bias_i and bias_q |
| iref | DAC reference current in (76.2 uA) |
| irep | replica current in, 80.0 uA at 27 C: the benches' stand-in drives 211.7 mV at 27 C, rising 0.125 %/K, across an rppd of w 1 um, l 9.97 um. A voltage proportional to absolute temperature in its place fails invariant 4 at the slow corner |
| sign_i, sign_ib, sign_q, sign_qb | sign cascode gates, 0 or vdd |
| dac_i0 to dac_i5, dac_q0 to dac_q5 | DAC bits, LSB first, 0 or vdd |

The sizing of the default specification (`make size`):

| part | value |
|---|---|
| path current at full code | 4.80 mA, 0.6 of the 8 mA budget |
| pair | sg13_lv_nmos 150/0.13 um, ng 60 (gm/ID 11 at tt, 2.4 mA) |
| sign cascodes | 220/0.13 um, ng 88, four a path |
| DAC | 6 bits, unit 117.5/0.5 um (ng 47), VDSAT 0.095 V at ss and -40 C in the table |
| DAC switch | 30/0.13 um a unit (ng 12), in series with each bit |
| tail voltage | 212 mV at 27 C, rising 0.26 mV/K, from the replica |
| output node | 484.4 fF and 0.82 mS a side without the load, at tt and full code |
| output spiral | inductor3 w 4 um, d 109.08 um, 2 turns, 1.057 nH, resonating the node at 9.80 GHz |
| output rppd | 268.0 ohm a side, for 7 dB of output return loss at the centre |
| input | 121.4 to 210.2 fF a side over the codes in use, mean 189.6 fF |

The plan's pair gm/ID of 8 to 10 leaves too little headroom. At ss, 1.08 V and 125 C the pair's
VDSAT at gm/ID 10 is about 0.21 V, and the cascode, the pair and the DAC unit (whose VDSAT cannot
go below about 0.16 V at 125 C) each need 50 mV over theirs, so the pair runs at 11 with a wider
cascode. The tail voltage must rise with temperature, because the unit's VDSAT rises from 0.10 V
at -40 C to 0.16 V at 125 C while the pair's drains rise with it. The replica current therefore
rises with temperature. Until the bias generator exists, the benches take it from an ideal
stand-in, a voltage across an rppd like the replica's, copied into irep, so the tail does not
move with the rppd corner; the pin table's irep row gives the line. Its 0.125 %/K is 0.375 of
the slope of a voltage proportional to absolute temperature (1/300.15 K at 27 C). The replica's
own VGS follows that current while the pair's current does not, so the sizing moves the line in
three passes until the simulated tail meets the planned 167 mV at -40 C and 224 mV at 125 C.

### Headroom

The headroom check of the sizing runs every one of the 32 states at -40, 27 and 125 C and 1.08,
1.20 and 1.32 V for each of tt, ss, ff, sf and fs (1,440 operating points). Every transistor
that carries current has VDS at least 50 mV over PSP's VDSAT, every switch that is on drops
30 mV or less, every DAC source shows a VDSAT of 0.1 V or less at ss and -40 C, and every path
with current has its tail at 0.12 V or more. The least margin is 61.5 mV (a Q DAC source at ss, 125 C and
1.08 V), and the least tail 164 mV (`make size`).

The check's decks take the cells inline without their cap_cmim, which carry no direct current.
With the neutralisers in the cell, one point (sf, 125 C, 1.20 V, state 16) failed every stepping
method: the kit's cmim card puts 55 mohm in series with each capacitor, and its 18 S beside the
check's gmin of 1e-15 S spans more than a double's precision. The same point converged with the
four cmim taken out, with gmin of 1e-16 and with rshunt of 1e12 ohm, and not with gmin of 1e-14 or
1e-12 or with itl1 of 500 (a deck of that one point, cut from the size step's sf deck on
c38a10a's sizing). Test headroom-deck-1 holds the deck's form.

`gomid headroom -netlist FILE` runs the same check on another modulator netlist under the written
sizing and control table. It was run on the committed schematic and on three faults drawn at random
on the committed schematics (seed 1222), each one switch of the DAC scaled in width and fingers,
under which every sign-off row at tt, slow and fast had moved by less than 0.01. The faults are
kept as patches in tests/cases/modulator/, and the figures below come from tests/headroom.test on
commit 88f9f02 with the build of the default specification.

| netlist | least VDS - VDSAT | faulted switch's greatest drop (clean) | least tail | check |
|---|---|---|---|---|
| committed schematic | 62.1 mV, XDQ0 at ss, 125 C, 1.08 V, state 7 | greatest of all, 12.4 mV (XSI0, ss, 125 C, 1.08 V, state 24) | 164 mV | passes |
| XSI5 doubled | 62.1 mV, XDI0 at ss, 125 C, 1.08 V, state 15 | 2.18 mV (4.34 mV) | 164 mV | passes |
| XSI0 doubled | 62.1 mV, XDI1 at ss, 125 C, 1.08 V, state 15 | 6.35 mV (12.38 mV) | 164 mV | passes |
| XSQ1 halved | 58.7 mV, XDQ1 at ss, 125 C, 1.08 V, state 7, over 1,439 points | 14.47 mV (7.41 mV) | 164 mV | stops |
| XSQ1 halved, on this release's sizing (`make test` at the merge of dacfast) | 58.7 mV, XDQ1 at ss, 125 C, 1.08 V, state 7 | 12.2 mV at state 15 | 164 mV | passes |
| XSQ1 at one finger | 45.3 mV, XDQ1 at ss, 125 C, 1.08 V, state 7 | 40.1 mV | 164 mV | fails, 17 cases |

A doubled switch is a legal variant with less drop and more capacitance on its tail, so the check
passes it. The halved XSQ1 stays well inside the 30 mV rule. On the sizing of dd1c285 the check
stopped on it, because the operating point at tt, 27 C, 1.20 V and state 22 (where XSQ1 is off)
did not converge under the check's gmin of 1e-15 without rshunt; the same point converged with
rshunt, as the other modulator decks run. On this release's sizing every point converges and the
check passes it, so all three faults survive (pending rows gomid:survivor:*). A check that an
off switch can stop is a weakness that stays open (design review F7). Each drop scales with the inverse of the switch's width, 0.503 for XSI5 doubled and
1.953 for XSQ1 halved at ss. A cold run of the check took between 4.4 and 10.6 minutes on two cores, so the
tests run each netlist once and reuse the ngspice runs while their inputs stay the same.

### DAC codes

The codes come from ngspice runs of the cell itself. At tt, slow (ss, 1.08 V) and fast (ff,
1.32 V) process, each at -40, 27 and 125 C, one run a point takes the I path at all 64 codes:
the supply current with Q off, then the complex gain from the gates to the loaded outputs and
the gate admittance over 8 to 12 GHz, with the Q path at the code that goes with the I code in
the first pass's table, because the other path's current changes the output's load. The same
points give the extracted filter's port model (open-circuit outputs and a 4 x 4 output
impedance, from its final layout under tune/final). Each state's S21 is then the two paths'
gains times the filter outputs loaded by the two gate admittances.

The phase of a path's gain moves with its code, by about 57 deg between code 8 and code 63 at
10 GHz at tt, because the cascode's pole follows the path current. Each state takes the signs of
its quadrant and the two codes, within three of the ideal magnitudes, that give the least worst
vector error |S21(k)/S21(0) - exp(j k 11.25 deg)| over the nine points and nine frequencies.
State 0 is the reference of every relative phase, and with Q off it loads the filter unlike the
others, which left every other state about 2 to 5 deg behind it. The sizing therefore tries a Q
trim of up to 6 codes of either sign and one or two codes less on I for state 0, and keeps the
one with the least worst rms phase error over the nine points. It chose I 62 and Q -2.

The table of the default specification (`make` at 5c5d55f, written by `gomid netlist` to
build/xband/design/control.txt) gives each state's signed I and Q codes, + for a sign bit of 1:

| k | I, Q | k | I, Q | k | I, Q | k | I, Q |
|---|---|---|---|---|---|---|---|
| 0 | +62 -2 | 8 | +0 +63 | 16 | -63 +0 | 24 | +0 -63 |
| 1 | +59 +13 | 9 | -14 +59 | 17 | -59 -13 | 25 | +14 -59 |
| 2 | +55 +26 | 10 | -25 +55 | 18 | -55 -26 | 26 | +25 -55 |
| 3 | +49 +38 | 11 | -36 +49 | 19 | -49 -38 | 27 | +36 -49 |
| 4 | +41 +47 | 12 | -47 +41 | 20 | -41 -47 | 28 | +47 -41 |
| 5 | +32 +55 | 13 | -55 +32 | 21 | -32 -55 | 29 | +55 -32 |
| 6 | +23 +61 | 14 | -61 +23 | 22 | -23 -61 | 30 | +61 -23 |
| 7 | +13 +63 | 15 | -63 +12 | 23 | -13 -63 | 31 | +63 -12 |

### Figures on the schematic

Before the modulator was drawn and carried banks, the sign-off run took the schematic modulator
behind the extracted filter (signoff's items ROW/schematic), with the reference currents from the
stand-ins. This section keeps that release's figures, with the 190 fF filter load and states 3 and
11 driven; the drawn modulator's figures are in the layout section below.

| figure (sign-off run, schematic modulator) | tt | slow | fast | limit |
|---|---|---|---|---|
| states.rms_phase_error_deg | 2.76 | 2.21 | 4.17 | 7 max (4 stretch) |
| states.rms_gain_error_db | 0.713 | 0.719 | 0.761 | 1.0 max |
| states.mean_gain_10ghz_db | -7.49 | -9.54 | -6.32 | -10 min |
| states.supply_current_ma | 6.79 | 6.72 | 6.88 | 8 max |
| compression.input_p1db_dbm (states 3 and 11) | -2.31 | -2.00 or more | -3.00 | -6 min |
| states.input_return_loss_db | 5.66 | 5.71 | 5.60 | 10 min (stretch) |
| states.output_return_loss_db | 4.35 | 4.45 | 4.34 | 10 min (stretch) |

Every binding row that these benches judge holds on the schematic. At slow no power step
compresses 1 dB (0.90 dB at -2 dBm), so the bench prints the top step as a lower bound. The
stretch rows miss: the rms phase error at fast by 0.17 deg, and the return losses by 4.3 to
5.7 dB. The supply current holds the two stand-in references (0.16 mA) but no bias generator.

The sizing predicts the figures from the same path gains: 2.81, 2.01 and 3.35 deg of rms phase
error, 0.712, 0.716 and 0.763 dB of rms gain error, -7.46, -9.51 and -6.29 dB of mean gain and
6.79, 6.72 and 6.88 mA at tt, slow and fast (`make size`). At tt it gives 2.81 deg of rms phase
error against 2.76 deg from the sign-off run's states bench, and -7.46 against -7.49 dB of mean
gain (`make size` and the sign-off run; test modulator-predict-1 repeats the comparison at tt
within 1 deg).

### Input P1dB against mean gain

`gomid study` ran the compression bench once over all 32 states at the three corners, with a
reference at -26 dBm and 1 dB steps from -14 to +2 dBm, on the schematic modulator behind the
extracted filter (build/xband/study/). The pairs compress first at state 3 (33.75 deg) at every
corner, then at state 11, its twin in the second quadrant; states 19 and 27 repeat them with
both signs turned. State 4, which the plan names, lies 0.1 to 0.3 dB above state 3. The states
on the axes, where one pair carries the whole vector at full current, compress last.

| 1 dB point (dBm, `gomid study`) | tt | slow | fast |
|---|---|---|---|
| state 3 (and 19), the least | -2.29 | -1.60 | -2.92 |
| state 11 (and 27) | -2.20 | -1.53 | -2.85 |
| state 4 | -2.09 | -1.51 | -2.62 |
| state 12 | -2.03 | -1.48 | -2.55 |
| state 8, the greatest | -0.93 | -0.28 | -1.57 |

The short form in the sign-off run therefore drives states 3 and 11. Its 1 dB points, -2.31 and
-3.00 dBm for state 3 at tt and fast, lie within 0.09 dB of the study's, whose steps are finer.
At slow the short form's top step of -2 dBm does not reach 1 dB of compression, where the study
finds -1.60 dBm.

The pairs carry no source degeneration, because the filter, sized for the pairs' 190 fF, passes
enough less than the plan assumed that the 1 dB point lies 3.0 dB or more above the row. The trade
went the other way: the output rppd matches only to 7 dB of return loss, which gives about 1 dB
of gain at the cost of the output return loss stretch row, because the mean gain at slow was
the tighter row (0.46 dB to spare). Degeneration, or a lower gm/ID, stays the lever if the layout
costs P1dB.

## Capacitor banks

The banks hold the filter's I and Q loads equal while the pairs' input capacitance follows their
DAC currents. A unit is one sg13_lv_nmos of 0.79/0.5 um, ng 1, on each side; bit k holds 2^k of
them. The tables put it at 3.68 fF on less off, and the bank study simulates **3.77 fF** a side
at tt and 27 C, the unit that the study's figures below are counted in. No cmim trims it. Without
banks C_I and C_Q differ by up to 13.26 units over the codes in use and the study's points; the
size step's table leaves 2.15 units on the schematic study (state 8). Test invariant-4 runs that
study at its fifteen points with the committed table and is a listed miss. The banks step then
chooses the table again with the shift of each state's C_I - C_Q that the extracted modulator
shows at tt: the layout moves it by up to 2.1 fF a state, and the new table leaves 0.66 units
(state 7) on the extracted cell at tt and 27 C (`make` at 5c5d55f).

The table, state to I and Q units (`make` at 5c5d55f, design/bank_table.txt, the one the banks
step writes):

| states | I/Q units |
|---|---|
| 0 to 7 | 0/10, 0/4, 0/2, 0/1, 0/0, 1/0, 3/0, 4/0 |
| 8 to 15 | 12/0, 4/0, 2/0, 1/0, 0/0, 0/1, 0/3, 0/5 |
| 16 to 23 | 0/12, 0/4, 0/2, 0/1, 0/0, 1/0, 3/0, 4/0 |
| 24 to 31 | 12/0, 4/0, 2/0, 1/0, 0/0, 0/1, 0/3, 0/5 |

The banks row of the sign-off run of `make` at 5c5d55f (benches/banks.sp on the extracted cells,
each corner's own smallest unit from a lone cap_bank) reads 0.69, 0.87 and 0.77 units at tt,
slow and fast against its limit of 1, worst in state 7 at each; its smallest units are 3.56,
3.34 and 3.79 fF a side.

The residue peaks on the axes (states 8 and 16) in the schematic study, where one pair carries
full current and the other none. There the units track the pair over process but not over
temperature: at a fixed current the pair moves toward weak inversion as it warms, so its input
capacitance falls faster than that of a bank unit, which is strongly inverted. One table
therefore cannot hold every temperature of every corner to one unit.

## Vector modulator layout

layout/vector_modulator.py draws the cell from its netlist. The I half lies above the output axis
and the Q half is its mirror image below, each with its sign cascodes at the axis, its pair and
bank units beyond them, and its sixteen DAC rows outward, the reference branch in the outermost Q
row. The pair's p and n fingers alternate two at a time, so that each inner source strip carries
one finger of each, and the gate tracks swap places between the pair's two PCells and again in
the bank. Where one device has fewer fingers than the other, or a device has an odd count of
finger pairs, the free places of the shorter side become dummies with gate, drain and source on
the tail, so the pair keeps its length and its neighbours (tests layout-pair-1 and layout-pair-2:
an I pair with XPIP halved, and pairs of 90 fingers, both pass drc and lvs). The output
spiral sits at the right above the output lanes, with its rppd loads, and a closed p+ ring tied
to vss surrounds everything. The ring check passes it with 7,409 gates inside (`make`). The cell
measures 452.9 by 571.3 um, 258,740 um2 (`make` at 876f376), against 111,120 um2 for the filter, so the two
alone exceed the 0.3 mm2 stretch row of the phase shifter.

| node, per side | sizing | drawn |
|---|---|---|
| modulator input, codes in use (tt, 27 C) | 236.5 to 248.9 fF (schematic) | 52 fF of wiring capacitance on each input, 9.7 fF of it to the other input of the pair |
| output node | 484.4 fF and 0.82 mS | 294.4 fF and 0.54 mS more |
| output spiral | 1.057 nH | 0.669 nH after the retune step, rppd 720.7 ohm |

The input figure is the sum of the extraction's capacitors on each input (`make`). The output
figures come from the retune step, which compares the output admittance of the schematic and of
the extracted modulator at tt. The drawn output node is the larger miss, which the section Output
node budget below splits into its parts.

The extraction keeps wire resistance on the gates and the tails, merges parallel fingers and
leaves the 50 dummy fingers out: 582 devices, 1,394 wire resistors and 1,641 capacitors against
7,364 fingers in the schematic (`make`).

The states rows before and after extraction at tt, from the previous release (`signoff sim ...
--schematic --corner tt` on its netlists, and the sign-off run of `.ci/run` on a clean clone of
5946477), before the attempts of the section Output gain attempts:

| figure at tt | schematic modulator | extracted modulator | limit |
|---|---|---|---|
| states.rms_phase_error_deg | 2.67 | 3.12 | 7 max |
| states.rms_gain_error_db | 0.874 | 0.849 | 1.0 max |
| states.mean_gain_10ghz_db | -7.58 | -13.69 | -10 min |
| states.supply_current_ma | 6.94 | 6.84 | 8 max |
| states.input_return_loss_db | 7.01 | 6.46 | 10 min (stretch) |
| states.output_return_loss_db | 2.11 | 2.70 | 10 min (stretch) |
| banks.cap_difference_units | 2.54 | 0.54 | 1 max |

The schematic column takes the released spiral, which the retune step sized for the drawn node,
so its own gain and output match read low. On the extracted cells at the three corners the rows
give:

| figure (extracted) | 876f376: tt | slow | fast | c38a10a, neutralisers: tt | slow | fast | limit |
|---|---|---|---|---|---|---|---|
| states.rms_phase_error_deg | 3.03 | 2.45 | 3.44 | 2.94 | 2.37 | 3.33 | 7 max (4 stretch) |
| states.rms_gain_error_db | 0.690 | 0.677 | 0.733 | 0.273 | 0.227 | 0.368 | 1.0 max |
| states.mean_gain_10ghz_db | -11.51 | -14.14 | -9.80 | -10.75 | -13.67 | -8.96 | -10 min |
| states.supply_current_ma | 6.70 | 6.62 | 6.79 | 6.84 | 6.75 | 6.93 | 8 max |
| compression.input_p1db_dbm (state 3) | -2.0 or more | -2.0 or more | -2.0 or more | -2.34 | -2.0 or more | -3.03 | -6 min |
| banks.cap_difference_units | 0.55 | 0.52 | 0.72 | 0.69 | 0.87 | 0.77 | 1 max |
| filter.iq_phase_error_deg (state 16 as load) | 6.38 | 5.84 | 5.49 | 2.89 | 3.58 | 2.36 | 4 max |
| filter.iq_amplitude_error_db | 1.29 | 1.07 | 1.47 | 0.355 | 0.410 | 0.207 | 1 max |
| states.input_return_loss_db | 6.36 | 6.44 | 6.27 | 6.49 | 6.59 | 6.42 | 10 min (stretch) |
| states.output_return_loss_db | 2.75 | 3.07 | 2.49 | 2.77 | 3.10 | 2.51 | 10 min (stretch) |

The columns are `make` and `signoff run signoff/phase_shifter.toml` on each commit. With the
neutralisers of c38a10a (section Filter load), the filter rows hold at every corner and the
equal_stages fault turns filter_phase_balance from pass to fail, so both leave the pending list.
The mean gain still misses at tt and slow, by 0.75 and 3.67 dB, and holds at fast. In the slow
corner state 3 does not compress by 1 dB up to the top power step of the short form, so that
figure is the top step, a lower bound; at tt and fast it compresses.

### Output node budget

`make node-budget` (the budget step) measures outp with node_deck's set-up: tt, 27 C and 1.2 V,
full code on the I path and code 0 on the Q path, both signs 1, and outp and outn driven in
antiphase at 10 GHz. The spiral, the capacitors that the extraction adds for it and the two rppd
loads are taken out of each netlist first. A zero-volt source in series with each cascode's
terminal on outp gives that cascode's current. PSP's operating point gives its junction (cjd, gjd)
and its gate-drain overlap (cgdol) on the side that PSP takes as the drain, which is outp for every
cascode here, whichever way the extraction names its terminals. The rest of the cascode's current
is the channel row. Each wiring capacitor counts as C (1 - V_net / V_outp), so the coupling to outn
counts twice and a coupling to a node that follows outp counts less. The step fails when the parts
do not sum to node_deck's direct measurement within 1 % in C and in G. The table below was written
by `make node-budget` on beab230, with the build of dd1c285's flow
(build/xband/studies/node_budget.md):

| part, outp | schematic C (fF) | schematic G (mS) | extraction C (fF) | extraction G (mS) |
|---|---:|---:|---:|---:|
| cascode drain junctions (PSP cjd and gjd) | 143.5 | 0.000 | 143.5 | 0.000 |
| cascode gate-drain overlap (PSP cgdol) | 324.5 | 0.000 | 324.5 | 0.000 |
| rest of the cascodes (channel, intrinsic charge) | 16.1 | 0.835 | 15.6 | 1.338 |
| wiring to vss and vdd | 0.0 | 0.000 | 54.7 | 0.000 |
| coupling to outn | 0.0 | 0.000 | 112.9 | 0.000 |
| coupling to the pair drains | 0.0 | 0.000 | 101.7 | 0.003 |
| wiring to the sign lines and other nets | 0.0 | 0.000 | 20.9 | 0.000 |
| sum of the parts | 484.2 | 0.835 | 773.9 | 1.342 |
| node measured directly (node_deck) | 484.2 | 0.835 | 773.9 | 1.342 |

The four cascodes on outp are the same devices in both netlists, with 167.2 pm2 and 1013.8 um of
junction on outp, and their overlap is two thirds of the schematic node. The wiring adds 290 fF:
56.5 fF drawn to outn, which counts 112.9 fF under antiphase drive, 101.6 fF drawn to the four pair
drains, 54.7 fF to vss and vdd, and 20.9 fF to the sign lines. Its capacitors are lossless, but the
cascodes' conductance rises from 0.835 to 1.338 mS in the extraction, because the wiring on the
pair drains loads the cascodes' sources. Taking the 46 capacitors between the pair drains and nets
other than the outputs out of the unloaded extraction gives 1.01 mS, in one ngspice run of the
step's direct deck on an edited copy, outside the step. The sizing's node_farad of 778.9 fF
(wiring_farad 294.5 fF) and node_siemens of 1.354 mS were measured by the retune step at 9.80 GHz
on the layout before the retune, with the spiral in both netlists.

The same step compares the own extraction's capacitance on outp with Magic's in `signoff extract`,
run on the layout that layout/extract.py gives its own Magic runs (the spiral cut out) against the
schematic without its spiral, with `parasitics = "c"`. The own extraction holds 233.7 fF on outp to
ground and to every other net, and Magic's 231.3 fF, 1.0 % less (the limit is 10 %). The couplings
to outn, to the pair drains and to the sign lines agree to 0.01 fF, and the 2.4 fF difference lies
on vss and vdd. It is the body of the outp rppd. Magic keeps the body as a net of its own, with
4.75 fF to vss, 0.63 fF to vdd and 0.59 fF to outp, while layout/extract.py gives half of a body's
capacitance to each of its two heads. The budget's extraction column therefore keeps 3.0 fF of the
removed load's body on outp. The `signoff extract` run with the library's `parasitics = "rc"` was
stopped after 40 minutes of Magic's resistance extraction of every net without a result, so only
the C run is compared.

### Finger model

The extraction writes the pair devices differently from the schematic. Each of the 60 fingers of
XPIP, XPIN, XPQP and XPQN is an instance of its own, w=2.5u without ng, with the junctions that
Magic gives that finger in its capacitance run: half of a shared strip on each side (0.475 pm2,
2.88 um), and a whole end strip (0.85 pm2, 5.68 um) on the tail side of the device's two fingers
that end a PCell. This is because merge() in layout/extract.py joins only fingers whose
nodes agree, and the gates and tails carry wire resistance (resistive_nets ip, in, qp, qn, ti and
tq), so every pair finger sits on a gate node and a tail node of its own. The cascodes lie on nets
without wire resistance and are merged into one instance each, w=220u ng=88 with ad 41.8 and as
44.8 pm2 (or turned round), the sums of their drawn strips. This was read from
build/xband/extract/vector_modulator.spice written by `gomid extract -spec specs/xband.tcl` at
dd1c285, and from Magic's raw decks of the same run (`layout/extract.py ... --keep`).

The study deck studies/finger_model.sp puts six forms of one pair device side by side at the
pair's bias from the sizing: tt, 27 C, source 0.190 V on the tail line, drain 0.5 V, and the gate
at 0.8006 V, where the card carries 2.40 mA. You run it from the project root with
`OMP_NUM_THREADS=1 ngspice -b studies/finger_model.sp`. The figures below come from that command
at 2a3c224. The merged form is what merge() writes for parallel fingers on one set of nodes, the
bare and unsummed forms show what a lost or unsummed junction would do, and the shares form is the
change proposed below.

| form (one pair device) | gate G at 10 GHz | gate C | drain G | drain C | gate-drain C |
|---|---|---|---|---|---|
| card, w=150u ng=60 as the schematic writes it | 91.40 uS | 186.17 fF | 2.2505 mS | 94.27 fF | 64.99 fF |
| merged, w=150u ng=60 with the drawn junctions summed | 91.40 uS | 186.17 fF | 2.2505 mS | 94.27 fF | 64.99 fF |
| fingers, 60 instances as the extraction writes them | 158.20 uS (+73.1 %) | 244.92 fF (+31.6 %) | 2.2649 mS (+0.64 %) | 124.17 fF (+31.7 %) | 94.37 fF |
| bare, 60 instances without junctions | 158.20 uS (+73.1 %) | 244.92 fF (+31.6 %) | 2.2649 mS (+0.64 %) | 146.71 fF (+55.6 %) | 94.37 fF |
| unsummed, w=150u ng=60 with one finger's junctions | 91.40 uS | 186.17 fF | 2.2505 mS | 70.39 fF (-25.3 %) | 64.99 fF |
| shares, 60 instances of w=150u ng=60 m=1/60 | 91.40 uS | 186.17 fF | 2.2505 mS | 94.27 fF | 64.99 fF |

Every form carries the same drain current (2.4001 mA) and gm (26.618 mS at 100 MHz), and the
merged and shares forms match the card within 1e-4 %. The kit's formula for the junctions of an
ng=60 card gives exactly the drawn sums (ad 28.5 pm2, as 29.25 pm2, pd 172.8 um, ps 178.4 um), so
the junctions are not the cause. The cause is the kit's model card, which sets the outer fringe
capacitance to cfrw = 2e-16/ng F per um of gate width on each side. A device of ng fingers
therefore gets the fringe of one finger's width, and sixty instances of one finger get sixty. By
hand that is 59 x 0.2 fF/um x 2.5 um = 29.5 fF more on each side, against 29.38 fF more
gate-drain and 58.75 fF more gate capacitance in the run. Two more hand checks hold: gm lies
within 1 % of gm/ID x ID = 11 x 2.4 mA = 26.4 mS from the sizing, and the card's gate-drain
capacitance within 5 % of the overlap W x LOV x eps_ox/TOXOV = 150 um x 29.4 nm x 15.4 fF/um2 =
68.0 fF.

The forms differ by far more than a few percent, so the finger form is not a harmless choice.
The kit's card is calibrated for devices described by ng, and a comment in its subcircuit asks
the extractor to give as and ad adjusted for ng. The drawn pair is one interdigitated array, so
the card with ng=60 is the form that the kit's calibration covers. The finger form added 59 fF to
the gate of every pair device (+31.6 %), 30 fF to its drain, and 73 % to its gate conductance at
10 GHz.

The extraction now writes the shares form. The netlist step lists in the cell's description each
device of several fingers on a resistive net (its gate net, its net among the tails and its finger
count), and layout/extract.py writes every instance of such a device with the device's w and ng,
its own junctions scaled up to the device, and m its part of the fingers. The fingers keep their
own gate and tail nodes, so the wire resistance stays. The pair devices and the DAC switches of
both paths are written this way (492 instances in the extraction of `make` at 876f376). Tests
layout-merge-4 and layout-merge-5 hold the rewriting on a hand-made deck, and tests/finger.test
reads the built extraction and fails when a pair device is not 60 shares of one 150 um card or a
cascode is not one instance with the schematic's w and ng. The effect on the states rows is in the
section Output gain attempts.

### Output gain attempts

The mean gain after extraction is the row that the layout costs most. A state-0 deck at tt (the
sign-off's states deck cut to one state, with the schematic or the extracted filter and
modulator) first showed where it went on the previous release (views of dd1c285): the extracted
modulator took 5.6 mS and 340 fF on ip against 2.0 mS and 250 fF on the schematic, and 5.4 mS
against 0.66 mS on qp. The filter's output fell 3 dB behind the extracted modulator, and the
modulator's own gain from ip to the outputs 1.3 dB. About 6.4 ohm of gate wiring lay between each
input port and its pair and bank gates (3.9 ohm of it on the Metal5 lead), and with 300 to 400 fF
behind it that is 1.5 to 4.4 mS. The finger form of the extraction (section Finger model) gave the
rest of the excess.

Each attempt below was run through the flow and the sign-off's spec group on the extracted cells
(mean gain at tt, slow and fast; limit -10 dB):

| attempt | tt | slow | fast | kept |
|---|---|---|---|---|
| previous release (sign-off run of `.ci/run`, dd1c285) | -13.69 | -15.87 | -12.39 | |
| 1. input gate tracks 2.5 um instead of 1 um and the Metal5 input lead 4 um instead of 1.5 um | state 0 only: -12.07 to -11.70 | | | yes |
| 2. the filter sized for the drawn modulator's input, filter_load 380 fF instead of 244 fF | state 0 only: -13.16 to -12.13 | | | yes |
| 1 and 2 with the extraction's shares form (`make` and `signoff run` at 876f376) | -11.51 | -14.14 | -9.80 | yes |
| 3. the cascode at its least width with a 10 mV guard instead of 20 mV: 180 um, 54.0 mV of headroom | -11.30 | -13.84 | -9.70 | no |
| 4. the output lanes 6 um apart instead of 1.8 um, the cascode rows 2.1 um further out | -13.38 | -15.74 | -11.88 | no |
| 5. neutralisers of 1.3 x the pair's Cgd, drawn (`make` and `signoff run` at c38a10a) | -10.75 | -13.67 | -8.96 | yes |

Attempt 1 took the input conductance at state 0 from 5.6 to 4.3 mS on ip and from 5.4 to 3.1 mS
on qp, with 27 fF more capacitance from the wider tracks. For attempt 2 the filter was sized for
330, 380 and 440 fF, drawn and extracted, and state 0 gave -12.27, -12.13 and -12.40 dB; 380 fF
also balanced the filter's two outputs best (-13.15 and -13.27 dB against -14.18 and -15.37 dB),
and it shrank the filter from 141,420 to 111,120 um2. The sizing's model of the filter now reads
-4.14 dB at slow (pending row gomid:filter_gain_slow). Attempt 3 gained 0.1 to 0.3 dB but moved
filter_phase_balance from 6.38 to 6.53 deg at tt and from 5.84 to 6.25 deg at slow, the rms phase
error from 3.44 to 3.63 deg at fast, and the least headroom margin from 62.1 to 54.0 mV. Its path
characterisation needed gmin of 1e-15 instead of rshunt to converge at fast, -40 C. It is not
kept. Attempt 4 passed drc and lvs, but the retune step then read the drawn output node 33 fF
below the schematic's, sized a 1.13 nH spiral, and the gain fell; the banks bench's operating
point at tt also failed on that extraction. Why the retune misread that drawing was not found, and
the attempt is not kept. Attempt 5 draws the neutralisers of the section Filter load: each pair
then takes the same conductance on and off, which balances the filter (its rows hold), and the
DAC codes and bank table chosen with them raise the mean gain by 0.47 to 0.84 dB.

The outputs on the inner drain strips and short output lanes with the I and Q cascodes beside one
axis were not drawn. The output node budget shows what is left: two thirds of the schematic's node
is the overlap of the four 220 um sign cascodes on each output (324.5 fF), and the coupling to the
other output and to the pair drains adds 215 fF under antiphase drive. The spiral's stated Q stays
10, so a spiral of more turns or width changes nothing in its model. The lever left is the other
stack of the plan, two pairs a path on switched tails with one cascode per output and path, which
halves the cascode overlap on each output at the cost of a second pair's gate on each input.

## Filter load

### Every state as the load

Up to c38a10a the filter bench loaded the filter with the extracted modulator in one state, the one
that the banks step finds worst for C_I - C_Q; since then it runs every state and judges the worst
(section The filter bench over every state, below). Every state loads the filter differently, so `gomid load` runs the
filter bench over all 32 states at each corner, each state with its DAC codes (design/control.txt)
and bank units (design/bank_table.txt), and takes each path's input admittance at 10 GHz from the
banks bench. G is Re(Y) and C is Im(Y)/omega of a gate, the mean of p and n, per side. The table is
tt, 27 C and 1.2 V of `gomid load -corners "tt slow fast"` on the build of 04a6391 (copied into
build/xband_main and run as build/specs/xband_main.tcl, a copy of specs/xband.tcl; the table is
build/xband_main/studies/filter_load/extracted_tt.txt).

| state | I, Q | units I/Q | phase error (deg) | amplitude error (dB) | G_I (mS) | G_Q (mS) | C_I (fF) | C_Q (fF) |
|---|---|---|---|---|---|---|---|---|
| 0 | +61 -5 | 0/7 | 4.54 | 0.869 | 2.878 | 1.663 | 309.4 | 310.0 |
| 1 | +59 +13 | 0/5 | 3.72 | 0.617 | 2.862 | 2.102 | 308.2 | 309.0 |
| 2 | +55 +25 | 0/3 | 2.83 | 0.360 | 2.829 | 2.459 | 306.2 | 307.8 |
| 3 | +48 +35 | 0/1 | 3.04 | 0.216 | 2.749 | 2.592 | 302.5 | 301.6 |
| 4 | +40 +46 | 0/0 | 1.66 | 0.080 | 2.629 | 2.725 | 297.8 | 301.4 |
| 5 | +32 +54 | 2/0 | 2.83 | 0.083 | 2.594 | 2.825 | 306.5 | 305.6 |
| 6 | +24 +61 | 3/0 | 2.47 | 0.261 | 2.431 | 2.892 | 306.9 | 308.9 |
| 7 | +14 +63 | 5/0 | 3.91 | 0.459 | 2.158 | 2.901 | 310.3 | 309.9 |
| 8 | +0 +62 | 9/0 | 5.75 | 1.207 | 1.156 | 2.888 | 307.5 | 309.7 |
| 9 | -13 +59 | 5/0 | 4.25 | 0.544 | 2.058 | 2.852 | 310.1 | 308.7 |
| 10 | -25 +55 | 3/0 | 3.41 | 0.288 | 2.391 | 2.796 | 309.3 | 307.0 |
| 11 | -35 +48 | 1/0 | 2.01 | 0.154 | 2.522 | 2.697 | 303.0 | 303.7 |
| 12 | -46 +40 | 0/0 | 2.94 | 0.103 | 2.662 | 2.557 | 302.6 | 299.2 |
| 13 | -54 +31 | 0/2 | 2.24 | 0.175 | 2.778 | 2.485 | 306.6 | 307.1 |
| 14 | -61 +22 | 0/3 | 3.61 | 0.389 | 2.862 | 2.289 | 309.7 | 306.5 |
| 15 | -63 +11 | 0/5 | 4.52 | 0.669 | 2.892 | 1.947 | 310.4 | 307.2 |
| 16 | -63 +0 | 0/9 | 6.38 | 1.287 | 2.897 | 1.156 | 310.2 | 307.5 |
| 17 | -59 -13 | 0/5 | 3.72 | 0.617 | 2.862 | 2.102 | 308.2 | 309.0 |
| 18 | -55 -25 | 0/3 | 2.83 | 0.360 | 2.829 | 2.458 | 306.2 | 307.8 |
| 19 | -48 -35 | 0/1 | 3.04 | 0.216 | 2.749 | 2.592 | 302.5 | 301.6 |
| 20 | -40 -46 | 0/0 | 1.66 | 0.080 | 2.629 | 2.725 | 297.8 | 301.4 |
| 21 | -32 -54 | 2/0 | 2.82 | 0.083 | 2.594 | 2.825 | 306.5 | 305.6 |
| 22 | -24 -61 | 3/0 | 2.47 | 0.261 | 2.431 | 2.892 | 306.9 | 308.9 |
| 23 | -14 -63 | 5/0 | 3.91 | 0.459 | 2.157 | 2.901 | 310.3 | 309.9 |
| 24 | +3 -60 | 7/0 | 4.58 | 0.988 | 1.458 | 2.870 | 305.1 | 308.9 |
| 25 | +13 -59 | 5/0 | 4.25 | 0.544 | 2.058 | 2.852 | 310.1 | 308.7 |
| 26 | +25 -55 | 3/0 | 3.41 | 0.288 | 2.391 | 2.796 | 309.3 | 307.0 |
| 27 | +35 -48 | 1/0 | 2.01 | 0.154 | 2.522 | 2.697 | 303.0 | 303.7 |
| 28 | +46 -40 | 0/0 | 2.94 | 0.103 | 2.662 | 2.557 | 302.6 | 299.2 |
| 29 | +54 -31 | 0/2 | 2.25 | 0.175 | 2.778 | 2.485 | 306.6 | 307.1 |
| 30 | +61 -22 | 0/3 | 3.61 | 0.389 | 2.862 | 2.289 | 309.7 | 306.5 |
| 31 | +63 -11 | 0/5 | 4.52 | 0.669 | 2.892 | 1.947 | 310.4 | 307.2 |

The state-16 row, the state that the filter bench of 04a6391 drives, gives 6.38 deg and 1.287 dB,
and that build's sign-off run gives 6.383 deg and 1.2874 dB. On the build of dd1c285 the bench
drives state 8, and test load-bench-1 runs both decks on the built cells: 7.9186 deg and 1.4432 dB
from each, where it asks for 0.01 deg and 0.001 dB. Test load-known-1 checks the conductance
reading: 1 kohm from each gate to ground and 1 kohm across the pair read 3.0000 mS a side.

The banks hold C_I and C_Q within 3.8 fF in every state, but G follows the pair's current. A pair
at full current takes 2.9 mS a side and an off pair 1.2 mS, so the states on the axes and their
neighbours, where one pair carries little current, leave up to 1.7 mS more on one path. With both
paths alike the filter's own error is 1.7 to 3.0 deg (states 3, 4, 11, 12, 19, 20). The worst states are:

| corner (04a6391) | phase error, worst state | amplitude error, worst state | largest G_I - G_Q | the bench's state 16 |
|---|---|---|---|---|
| tt | 6.38 deg (16) | 1.287 dB (16) | 1.74 mS (16) | 6.38 deg, 1.287 dB |
| slow | 5.84 deg (16) | 1.067 dB (16) | 1.57 mS (16) | 5.84 deg, 1.067 dB |
| fast | 7.32 deg (8) | 1.466 dB (16) | 1.86 mS (16) | 5.49 deg, 1.466 dB |

At fast the sign-off row reads 5.49 deg where state 8 gives 7.32 deg. On dd1c285 the worst were
7.92 (state 8), 7.17 (16) and 8.15 deg (8), and 1.568, 1.333 and 1.742 dB (16), with up to 2.4 mS
between the paths (`gomid load -spec specs/xband.tcl -corners "tt slow fast"` on that build).

Most of the conductance is the pair's Cgd. The drain's swing reaches the gate through it, and the
drain node's own capacitance turns the feedback's phase, which gives the gate a real part of
omega Cgd gm omega Cd / (G_d^2 + (omega Cd)^2). From the operating point of the schematic's I pair
at full code (tt, 27 C, dd1c285) that is Cgd 63.7 fF (PSP's cgd with the overlap), gm 26.1 mS,
Cd 351 fF and G_d 34.5 mS (the on cascode's gm, gmb and gds with the pair's gds), so 1.4 mS by
hand. The banks bench gives 1.94 mS between the on and the off pair of the schematic in state 16.
The hand value is 30 % low, close enough to rule out a factor of 2 or a wrong sign, and
neutralisers sized on that Cgd take the schematic's difference to 0.035 mS (below). The rest of
the difference on the extracted cell comes from the drawn gate's wiring resistance, through which
the on pair's larger capacitance takes more conductance.

### Neutralisers

`gomid neutralise -scale X` puts a cap_cmim from each pair gate to the drain of the other side (ip
to din, in to dip, qp to dqn, qn to dqp) in copies of the schematic and the extracted cell, of X
times the pair's Cgd, and chooses the bank tables again (the schematic's from the study of every
point, the drawn copy's as the banks step does). The tables give 70.7 fF for the 60-finger pair,
11 % above the operating point's 63.7 fF, because the table's device has 4 fingers, so the step
takes the operating point. On the schematic of dd1c285 at tt a scale of 1 (6.465 um square,
63.7 fF) leaves 0.035 mS between the paths in every state, against 1.93 mS without
(`gomid neutralise -spec specs/xband.tcl`):

| schematic at tt (dd1c285) | without | scale 1 | limit |
|---|---|---|---|
| filter phase error, worst state | 8.82 deg (8) | 3.25 deg (2) | 4 max |
| filter amplitude error, worst state | 1.633 dB (16) | 0.153 dB (2) | 1 max |
| largest G_I - G_Q | 1.93 mS | 0.035 mS | |
| states rms phase error | 2.55 deg | 3.17 deg | 7 max |
| states rms gain error | 0.892 dB | 0.469 dB | 1.0 max |
| states mean gain at 10 GHz | -8.60 dB | -8.38 dB | -10 min |

On the extracted copies the drawn gate's resistance leaves some conductance at a scale of 1, and a
larger scale overshoots the Cgd on purpose to take it up as well. On the build of 04a6391, with
the written DAC codes (`gomid neutralise -spec build/specs/xband_main.tcl -scale 1.3 -corners "tt
slow fast"`, 7.375 um square, 82.8 fF):

| extracted, 04a6391, tt / slow / fast | without | scale 1.3 | limit |
|---|---|---|---|
| filter phase error, worst state (deg) | 6.38 / 5.84 / 7.32 | 3.64 / 3.88 / 3.79 | 4 max |
| filter amplitude error, worst state (dB) | 1.287 / 1.067 / 1.466 | 0.355 / 0.411 / 0.249 | 1 max |
| largest G_I - G_Q (mS) | 1.74 / 1.57 / 1.86 | 0.41 / 0.57 / 0.16 | |
| states rms phase error (deg) | 3.03 / 2.45 / 3.44 | 4.19 / 3.52 / 4.48 | 7 max (4 stretch) |
| states rms gain error (dB) | 0.690 / 0.677 / 0.733 | 0.301 / 0.250 / 0.367 | 1.0 max |
| states mean gain at 10 GHz (dB) | -11.51 / -14.14 / -9.80 | -10.97 / -13.90 / -9.19 | -10 min |
| states input return loss (dB) | 6.36 / 6.44 / 6.27 | 6.48 / 6.58 / 6.41 | 10 min (stretch) |
| states output return loss (dB) | 2.75 / 3.08 / 2.49 | 2.74 / 3.08 / 2.48 | 10 min (stretch) |
| banks (units) | 0.52 / 0.49 / 0.68 | 0.46 / 0.57 / 0.73 | 1 max |

The supply current (6.70, 6.62 and 6.79 mA) does not move. The banks figures of the load study
take the schematic cap_bank for the unit, where the sign-off takes Magic's extraction of it, so
they read a few percent under the sign-off's. The neutralisers meet both filter rows at every
corner, by 0.1 to 0.4 deg, halve the rms gain error and raise the mean gain by 0.24 to 0.61 dB.
The rms phase error rises by 1.0 to 1.2 deg, because the DAC codes were chosen without them, and
passes the 4 deg stretch row no longer at tt and fast.

The build of dd1c285 (`gomid neutralise -spec specs/xband.tcl -scale X`, then `gomid load -spec
specs/xband.tcl -cell build/xband/studies/neutralise/extracted_neutralised_xX.spice -table
build/xband/studies/neutralise/bank_table_extracted_neutralised_xX.txt -corners "tt slow fast"`,
the suffix _xX left out at scale 1) gave a sweep of the scale:

| extracted, dd1c285, tt / slow / fast | without | scale 1 (63.7 fF) | scale 1.3 (82.8 fF) | scale 1.45 (92.4 fF) |
|---|---|---|---|---|
| filter phase error, worst state (deg) | 7.92 / 7.17 / 8.15 | 4.38 / 3.55 / 4.41 | 3.14 / 2.83 / 3.56 | 2.78 / 3.06 / 3.76 |
| filter amplitude error, worst state (dB) | 1.568 / 1.333 / 1.742 | 0.585 / 0.367 / 0.845 | 0.277 / 0.144 / 0.492 | 0.172 / 0.214 / 0.327 |
| largest G_I - G_Q (mS) | 2.42 / 2.18 / 2.58 | 0.76 / 0.49 / 1.06 | 0.30 / 0.14 / 0.54 | 0.21 / 0.28 / 0.36 |
| states rms phase error (deg) | 3.12 / 3.20 / 3.56 | 3.82 / 3.45 / 4.16 | 4.15 / 3.61 / 4.47 | 4.28 / 3.68 / 4.56 |
| states rms gain error (dB) | 0.849 / 0.835 / 0.875 | 0.480 / 0.418 / 0.541 | 0.406 / 0.335 / 0.468 | 0.376 / 0.295 / 0.436 |
| states mean gain at 10 GHz (dB) | -13.69 / -15.87 / -12.39 | -15.04 / -17.56 / -13.55 | -15.52 / -18.11 / -13.96 | -15.76 / -18.39 / -14.17 |
| banks (units) | 0.51 / 0.70 / 0.42 | 0.81 / 0.80 / 0.56 | 0.49 / 0.48 / 0.42 | 0.67 / 0.63 / 0.47 |

On that build they cost 1.35 to 2.2 dB of mean gain. About 0.5 dB of it was the filter, sized
then for 244 fF and loaded with 59 fF a side more than the 340 fF of the drawn input, and the
rest the 64 fF or more on each drain node. The filter of 04a6391, sized for the drawn input, and
its extraction turn that into a gain.

Before this release the size step sized neutralisers only when a variable in the code was set.
Sized so at 1.3 on dd1c285 (a copy of specs/xband.tcl as build/specs/xband_neutralised.tcl, with
that variable set before `gomid::flow::main {size -spec build/specs/xband_neutralised.tcl}` in
tclsh), the sizing predicted better states rows on the schematic than the written sizing did:

| sizing's prediction, dd1c285, tt / slow / fast | written sizing | neutralisers at 1.3 |
|---|---|---|
| rms phase error (deg) | 2.62 / 2.69 / 2.59 | 1.74 / 1.90 / 2.17 |
| rms gain error (dB) | 0.879 / 0.876 / 0.924 | 0.385 / 0.354 / 0.475 |
| mean gain at 10 GHz (dB) | -7.63 / -9.77 / -6.39 | -7.02 / -9.45 / -5.71 |
| supply current (mA) | 6.94 / 6.86 / 7.02 | 6.93 / 6.85 / 7.02 |
| bank unit, and the largest residue over the 15 study points | 7.22 fF, 1.54 units | 3.77 fF, 2.15 units |

The bank unit halves because the spread that the banks cover halves (51.4 against 98.7 fF), so
the same residue in fF reads as more units.

### Neutralisers in the product

From c38a10a the specification's key neutraliser (1.3 in specs/xband.tcl, 0 for none) sizes them in
the size step, before the DAC codes, the bank unit and the bank table are chosen, and the
netlist, layout and extraction carry them. Each cmim is 7.375 um square (82.77 fF, 1.3 times the
pair's 63.70 fF at tt, 27 C and full code). layout/vector_modulator.py draws the two of each path
left of the input stacks, over the risers: each Metal5 plate hangs from its input's Metal5 line,
the lower line's below it and the upper line's above it, and each TopMetal1 top plate is led down
to a Metal3-to-TopMetal1 stack at the left end of the other side's drain track, which reaches the
input stacks' column. The netlist names the top plate first, as the kit's cmim does, so the drain
is on the top plate. drc and lvs pass (sign-off run of c38a10a), the extraction finds the four
(7,368 devices and fingers), and tests layout-neutraliser-1 and -2 check the drawing and the
refusals. The sizing's prediction on c38a10a: rms phase 2.05, 1.95 and 2.24 deg, rms gain 0.395,
0.359 and 0.493 dB, mean gain -7.95, -10.37 and -6.44 dB at tt, slow and fast; the bank unit is
3.77 fF and the bank table leaves 2.15 units on the schematic study, 0.66 units on the extracted
cell at tt (`make`).

The figures after extraction are in the table of the section Vector modulator layout: both filter
rows hold at every corner, the rms gain error falls to 0.23 to 0.37 dB, the mean gain rises by
0.47 to 0.84 dB, and the equal_stages fault now turns filter_phase_balance from pass to fail. The
banks row holds at every corner with the halved unit (section Capacitor banks). The sizing's
headroom check takes the cells without their cap_cmim (section Headroom).

`gomid load -spec specs/xband.tcl -corners "tt slow fast"` on c38a10a gives the filter's worst
over the 32 states:

| c38a10a, extracted | tt | slow | fast | limit |
|---|---|---|---|---|
| phase error, worst state (deg) | 3.01 (1) | 3.58 (8) | 3.10 (16) | 4 max |
| amplitude error, worst state (dB) | 0.355 (8) | 0.410 (8) | 0.207 (8) | 1 max |
| largest G_I - G_Q (mS) | 0.40 (8) | 0.56 (8) | 0.16 (8) | |
| the bench's state 8 in the sign-off run: phase (deg), amplitude (dB) | 2.89, 0.355 | 3.58, 0.410 | 2.36, 0.207 | |

The bench's one state read the phase error up to 0.74 deg under the worst state (fast), so the
bench now runs them all.

### The filter bench over every state

benches/filter.sp runs the filter with each of the 32 states as the load, appending VI and VQ to
filter_states.txt, and the post script judges the worst state (gomid::measure::worst_balance, a
tie kept at the lower state) and names it in a note. The bank study's worst state runs once more
for the input match and the mid-band gain. A run of the deck on the extracted cells of c38a10a at
the three corners (56 s on three cores) gives 3.0053, 3.5814 and 3.1022 deg and 0.3550, 0.4102
and 0.2067 dB, the load study's worst states within 0.01; its match and gain are those of the
one-state deck. Tests measure-worst-1 (both orders, a tie, no state) and measure-post-1, -4 and
-5 (the note, the worst in the second state, no table of the states) hold the post script.

### Dummy tail

`gomid dummy -spec specs/xband.tcl -code 16 -corners "tt slow fast"` on dd1c285 runs every path that
a state leaves at code 0 at code 16 instead, with both its sign cascodes on, so that its current
reaches both outputs alike, and chooses the bank units again from the extracted cell at tt. In
state 8 it takes G_I - G_Q from -2.40 to -1.05 mS and the filter's error from 7.92, 5.94 and
8.15 deg to 4.58, 2.99 and 5.03 deg at tt, slow and fast, without moving the states rows (3.09,
3.19 and 3.50 deg rms, -13.71, -15.90 and -12.42 dB of mean gain). It cannot reach the states whose
weak path carries a small code: state 24 (I at 1) keeps 7.36, 5.37 and 7.67 deg, and states 9 and
25 (codes 13) keep 4.60 and 5.66 deg at tt and fast. It stays a study.

## Planted faults

Each fault's build remakes what its patch feeds and keeps the clean design's DAC codes and bank
table, as a chip built from the fault's netlist would carry them.

| fault | build | must fail | result (`signoff run` on 220309e) |
|---|---|---|---|
| halved_device: XPIP, the I path's p input device, at half its width (75/0.13 um, 30 fingers) | `make redraw copy-views` | bank_balance | caught: 15.87, 16.10 and 15.42 units at tt, slow and fast (the bank unit is half the previous release's) |
| equal_stages: stage 2 takes stage 1's R and C | `make filter copy-views` | filter_phase_balance | caught: 6.64, 12.29 and 2.73 deg at tt, slow and fast, worst over the 32 states, against the clean 3.01, 3.58 and 3.10 deg |

The halved device is drawn in the place of the clean one, with its 15 free pairs of fingers as
dummies on the tail, so the drawing around it does not move. The extraction leaves its free
fingers out as dummies, and drc and lvs of the same drawing pass (test layout-pair-1 in
`make test`).

The equal_stages build sizes the filter again over its trial layouts and draws and extracts it,
about one minute on 8 cores, where an earlier build sized the modulator again (1,584 s). Before
the neutralisers the clean design missed filter_phase_balance, and the fault could not turn it:
on the build of 5946477 it gave 3.66, 5.59 and 5.14 deg at tt, slow and fast, less than the clean
7.92, 5.94 and 8.15 deg at tt and fast, because the equal stages' own error and the load's
conductance imbalance partly cancelled. With the load's conductance balanced (c38a10a on), the
fault reads 12.29 deg at slow and is caught; at fast it reads 2.73 deg, under the clean design's
3.10 deg, so only tt and slow see it.

## Budgets

| budget | plan | measured | run |
|---|---|---|---|
| current | modulator about 6.4 mA at tt and 7.1 mA at fast, bias at most 0.3 mA, 8 mA in all | 6.84, 6.75 and 6.93 mA at tt, slow and fast, the stand-in references (0.16 mA) included, no bias generator | `signoff run` on 220309e, states on the extracted cells |
| gain at 10 GHz | filter -3 dB, modulator -5 to -6 dB | phase shifter -10.75, -13.67 and -8.96 dB at tt, slow and fast (-11.51, -14.14 and -9.80 dB at 876f376, -13.69, -15.87 and -12.39 dB in the previous release) | `signoff run` on 220309e, states on the extracted cells |
| input P1dB | -6 dBm with about 2 dB traded | -2.34 dBm at tt, -2.0 dBm or more at slow (the short form's top step), -3.03 dBm at fast; no degeneration | `signoff run` on 220309e, compression of state 3 on the extracted cells |
| phase error | 7 deg (4 stretch) | 2.94, 2.37 and 3.33 deg rms | `signoff run` on 220309e, states on the extracted cells |
| headroom | 50 mV over VDSAT at every drift point | least 62.1 mV, least tail 164 mV (72.6 mV and 181 mV for the second test specification) | `make size` in `.ci/run` on a clean clone of 220309e; flow-folder-3 |
| `.ci/run` whole | at most 45 min on 8 cores | 32 min 19 s (1,939 s) on the machine's 8 cores: `make` 803 s, `make test` about 1,136 s; 602 passed, 1 failed (modulator-netlist-1, which listed the kit devices without cap_cmim and is mended since), 2 listed misses | `.ci/run` on a clean clone of 220309e at the CI's path, empty HOME |
| tables step | | 21 s | the same run, `gomid tables took` |
| size step | | 250 s (the filter and its trials, the neutralisers, the DAC codes by copies, the banks, the headroom check) | the same run |
| netlist, layout, extract steps | | 0, 12 and 30 s | the same run |
| retune and banks steps | | 45 and 126 s | the same run |
| sign-off groups | at most 25 min on 8 cores for `signoff run` | spec 200 s (the filter bench now runs all 32 states), faults 117 s (both faults built and judged), drc 25 s, pex 13 s, lvs 11 s, rebuilt 1 s | the same run, each group's line |
| `make test` | | about 1,136 s (18 min 56 s): from the end of `make` at 803 s to the end of the run | the same run |
| `make filter copy-views` (the equal_stages build) | | 60 s on 8 cores, where an earlier build sized the modulator again in 1,584 s | the fault's build in a copy of the tree |
| `gomid size` on 2 cores | | 8 min 27 s (791 s of processor time) against 10 min 15 s (980 s) with the DAC-code search that ran every code after the other | `gomid size -spec specs/xband.tcl` under `taskset -c 2-3`, copies of the tree at de3086b and dd1c285 |
| memory | at most 8 GB a step | 468 MB largest resident size for reading the five tables in one process, in 7.4 s | a Tcl process that reads them through gomid::gmid::read |
