# Design report

This report gives the values that gomid chose for the default specification (specs/xband.tcl)
and the figures that the runs measured. Each figure names the run that made it. The runs are
`make size` (the sizing printout), `make test` (the tcltest suite, whose ngspice runs print
their figures as they go) and `signoff run signoff/phase_shifter.toml` (the sign-off run, with
its report in build/signoff/phase_shifter/report.json and spec/values.csv beside it).

## Quadrature filter

### Sizing

The filter is a two-stage RC polyphase filter of rppd and cap_cmim, driven differentially, with
an inductor3 spiral across each output pair. The spirals' centre taps are the ports bias_i and
bias_q, which will carry the pair gate bias from the modulator's replica.

The size step first takes the kit's RC spread from ngspice runs of the sized rppd and cmim at
typ, wcs and bcs and at -40, 27 and 125 C, with the wiring resistance in series. The rppd's
contact ends (17.5 ohm at w 4 um) follow neither the sheet corner nor its temperature
coefficient, so at 0.81 um the wcs resistor is x1.0750 of typ where the sheet alone gives
x1.1000 (test filter-spread-2). Over every pairing of resistor and capacitor corner and
temperature RC spans x0.829 to x1.192 of typ at 27 C, and the band of 8 to 12 GHz becomes 6.63 to
14.30 GHz. The landed sizing took the spread from the sheet resistance alone (x0.802 to x1.235,
6.42 to 14.82 GHz). The poles that minimise the worst ideal quadrature error over the narrower
band, by equation (2) of the reference paper (section III-A), lie at 7.44 and 12.76 GHz with a
floor of 2.06 deg, where the landed sizing had 2.44 deg.

The stage resistance comes from a study on the sizing's own nodal model of the two-stage filter
with the spirals, the 50 ohm source, the 130 fF load and the wiring of the trial extraction. The
table is the one that `make size` printed for this release. S21 is taken at 10 GHz, S11 is the
worst over the band at the three corners, and the error per fF is the growth of the worst
quadrature error per fF of extra load on I+ at tt. The last column is the largest bank unit
that keeps the filter row of 4 deg with 1 deg left for layout asymmetry, for a residue of one
unit.

| stage R (ohm) | S21 tt (dB) | S21 slow (dB) | S21 fast (dB) | S11 worst (dB) | error (deg/fF) | bank unit (fF) |
|---|---|---|---|---|---|---|
| 70 | -5.14 | -5.63 | -4.72 | -4.75 | 0.112 | 7.31 |
| 80 | -4.36 | -4.84 | -3.95 | -5.25 | 0.127 | 6.70 |
| 90 | -3.72 | -4.21 | -3.31 | -5.67 | 0.142 | 6.14 |
| 100 | -3.18 | -3.67 | -2.76 | -6.04 | 0.156 | 5.65 |
| 110 | -2.72 | -3.23 | -2.30 | -6.35 | 0.170 | 5.18 |
| 120 | -2.33 | -2.86 | -1.90 | -6.60 | 0.184 | 4.73 |
| 130 | -2.01 | -2.55 | -1.57 | -6.80 | 0.198 | 4.34 |
| 140 | -1.73 | -2.29 | -1.27 | -6.94 | 0.211 | 4.02 |

The filter's gain moves the mean gain and the input P1dB of the phase shifter by the same dB in
opposite senses, so the sizing holds the filter at the -3 dB that the gain budget gives it at the
slow corner, where the mean gain is lowest. It takes the least stage resistance that reaches
that, 120 ohm, because the error per fF of load imbalance and so the bank's residue grow with
the resistance. The capacitor banks must then keep one unit at 4.7 fF or less. None of the
candidates reaches the 10 dB input return loss of the stretch row. An input match is the
alternative and is not built.

The sizing then draws and extracts the sized cell twice under build/xband/tune/ and sizes again
with what the wiring adds: 37.9 fF on each output and 31.1 fF on each input (the extracted
against the schematic netlist, by an ngspice AC run at 9.80 GHz), and 8.2, 6.5, 4.8 and 6.4 ohm
in series with R1, R2, C1 and C2 (`make size`, second trial). The rppd are shortened by that
resistance, and the spiral resonates the output node with its wiring at the band's geometric
centre.

| part | value (`make size`) |
|---|---|
| stage 1 R | rppd w 4 um, l 1.455 um, 111.93 ohm, 120.11 ohm with its wiring |
| stage 1 C | cmim 10.845 x 10.845 um, 178.2 fF |
| stage 2 R | rppd w 4 um, l 1.480 um, 113.56 ohm, 120.06 ohm with its wiring |
| stage 2 C | cmim 8.27 x 8.27 um, 103.9 fF |
| spiral | inductor3, w 4 um, s 2.1 um, d 169.75 um, 2 turns, outer 189.9 um |
| spiral L | 1.794 nH between its ends, resonating 130 fF of load, 37.9 fF of wiring, stage 2 C and its own end C at 9.80 GHz |
| spiral R | 11.27 ohm at 27 C (Q 10 at 10 GHz) |
| spiral C | 89.7 fF to substrate in all |
| metal-only Q | 20.0 at 10 GHz and 27 C, above the stated 10 |
| boost | 6.02 dB at the centre, the model with and without the spirals |

The spiral is the smallest legal inductor3 drawing among two and four turns of 4, 5 and 6 um.
Four turns cannot reach 1.8 nH at these widths, because the PCell raises the inner diameter to
its own floor (97.82 um for four turns of 6 um), and odd turns of inductor3 draw a coil that
breaks TM2.b and that the kit's LVS deck reads with a space of 0.

### Spiral model

No field solver is installed, so each spiral is the kit's inductor3 PCell with the project's own
lumped subcircuit of the same name in models/spiral.lib. The inductance comes from the geometry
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
measures 183,070 um2 (sign-off run, quad_filter.area_um2), against 167,032 um2 for the landed
70 ohm filter, because the 1.79 nH spiral is larger.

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
layout/extract_quad_filter.py cuts the spirals down to their terminals in a copy of the GDS and
runs Magic on the rest twice. The resistance run gives the wiring's resistors, with a node under
each spiral pin where the spiral is attached. The capacitance run gives the capacitances, because
Magic's resistance run counts a labelled net's capacitance twice and drops the couplings of the
middle nets. Each net's capacitance is spread over its resistance nodes in the proportion that
Magic gives them. The rppd are written with postsim=1, so that the kit's model leaves their
contacts to the extraction. Each spiral is an inductor3 instance with cpar=0, and its own
capacitance is written as explicit capacitors, so it is counted once.

| item (sign-off run) | result |
|---|---|
| drc | no violation (antennas and density not run) |
| lvs | 18 devices and 9 ports match, through the kit's KLayout deck |
| pex | 454.4 fF and 398 resistors of wiring (the landed extraction held 432.8 fF and none) |

The test layout-resistance-2 counts the cuts and squares of R2's output tower of phase 0 in a
test sizing's GDS and compares them with the extraction: 3.591 ohm by hand against 3.598 ohm
extracted (`make test`).

### Figures

The filter bench (benches/filter.sp) drives the extracted filter from 50 ohm per side with 1 V
of differential EMF, loads each output with 130 fF, and holds the centre taps at 0.6 V. Its post
script (benches/filter_post.tcl) takes the worst over 8 to 12 GHz and the gain at 10 GHz. The
landed figures come from the sign-off run of the landed filter (70 ohm, extraction without
resistance).

| figure (sign-off run) | tt | slow | fast | limit | landed tt, slow, fast |
|---|---|---|---|---|---|
| filter.iq_phase_error_deg | 2.1174 | 2.1614 | 2.5836 | 4 max | 2.4583, 2.4847, 2.4164 |
| filter.iq_amplitude_error_db | 0.0654 | 0.0424 | 0.0835 | 1.0 max | 0.0187, 0.0125, 0.0247 |
| filter.input_return_loss_db | 6.14 | 6.21 | 6.08 | no row | 4.31, 4.30, 4.34 |
| filter.mid_gain_db (S21 at 10 GHz) | -2.71 | -3.20 | -2.33 | no row | -4.89, -5.26, -4.59 |

The equal_stages fault, which gives stage 2 the R and C of stage 1, was caught by
filter_phase_balance with 10.67 deg at the slow corner (values from 1.82 to 10.67 deg, two
corners outside; sign-off run, faults).

The extracted filter's S21 at tt, from the same bench tables, peaks at 9.7 GHz, where the spirals
were tuned for 9.80 GHz with the extracted wiring. The same bench on the schematic
(`signoff sim signoff/phase_shifter.toml filter --corner tt --schematic`), which lacks the
37.9 fF of wiring that the spirals were tuned for, peaks at 10.4 GHz.

| S21 at tt | 8 GHz | 10 GHz | 12 GHz | peak |
|---|---|---|---|---|
| extracted | -4.37 dB | -2.71 dB | -4.54 dB | -2.65 dB at 9.7 GHz |
| schematic | -4.42 dB | -1.86 dB | -2.69 dB | -1.80 dB at 10.4 GHz |

The sizing's model predicted -2.33, -2.86 and -1.91 dB at 10 GHz, and 2.12, 2.10 and 2.14 deg, at
tt, slow and fast (`make size`). The extraction reads 0.4 to 0.5 dB lower, so the slow corner
lands 0.2 dB under the -3 dB that the choice of 120 ohm aimed at, and the fast corner's phase
error is 0.44 deg above the model's. The input return loss misses the 10 dB of the stretch row
by about 4 dB.

### Invariants and studies (`make test`)

The invariant tests size the default specification without a trial layout, which gives 100 ohm
stages (S21 -2.84 dB at slow in the model without wiring), so they judge that sizing and not the
signed-off one.

| test | result |
|---|---|
| invariant 1, equation (1) against an AC run, ideal R, C and L | 0.0000 dB, 0.0000 deg |
| invariant 1, kit rppd and cmim with an ideal L | 0.026 dB, 0.196 deg |
| invariant 1, kit devices and the lumped spiral, equation (1) with the spiral's impedance and end C | 0.025 dB, 0.157 deg |
| invariant 1, kit devices and the lumped spiral, equation (1) for a lossless L | 1.31 dB, 11.0 deg, a listed miss (limit 0.2 dB and 1 deg) |
| invariant 2, boosted against conventional I/Q phase, kit devices | 0.0000 deg apart, I boosted by up to 4.96 dB |
| the sizing's model against ngspice on the sized filter at tt | S21 at 10 GHz -2.411 against -2.443 dB, S11 -6.339 against -6.318 dB, I/Q 2.085 against 2.084 deg |
| the model's boost at 10 GHz against the boosted and conventional runs | 4.939 against 4.941 dB |
| I-versus-Q load sensitivity at tt, 5 fF more on I+ | 0.162 deg/fF by ngspice, 0.162 in the study's model |
| RC spread runs against the hand values at typ and 27 C | rppd 4 x 1.27 um 99.803 against 99.926 ohm, cmim 12 um 217.92 against 217.92 fF |
| wiring capacitance of a netlist with 10 fF added on ip and 7 fF on inp | 9.998 and 7.000 fF |

Invariant 1 with the lossless L misses because the test leaves out the spiral's series R and end
capacitance. With them, the same run holds equation (1). Invariant 2 holds exactly, because equal
loads on the four outputs leave the I/Q ratio of equation (2) unchanged.

## Budgets

| budget | measured | run |
|---|---|---|
| `make size` | 12 s on 8 cores, two trial layouts and extractions included | `make size` |
| `make` (size to sign-off) | 77 s on 8 cores, the equal_stages fault 30 s of it | `make` |
| `make test` | 72 s on 2 cores (taskset -c 0,1), 228 tests and one listed miss | `.ci/run` on a clean clone, empty HOME |
| `.ci/run` | 128 s on 2 cores (taskset -c 0,1) | `.ci/run` on a clean clone, empty HOME |
