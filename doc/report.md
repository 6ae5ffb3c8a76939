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

The poles are staggered over the band stretched by the RC corners and by rppd's drift over
temperature. The kit's corner libraries give rppd 234 to 286 ohm/sq and cmim 0.9 to 1.1 times
typical, and rppd rises by 1 + 170e-6 dT + 0.4e-6 dT^2, so RC spans x0.802 to x1.235 and the band
of 8 to 12 GHz becomes 6.42 to 14.82 GHz. The poles that minimise the worst ideal quadrature
error over it, by equation (2) of the reference paper (section III-A), lie at 7.27 and
13.08 GHz, with a floor of 2.44 deg. The low pole comes first, because that order lost less
gain in the filter study.

| part | value (`make size`) |
|---|---|
| stage 1 R | rppd w 4 um, l 0.81 um, 70.07 ohm |
| stage 1 C | cmim 14.38 x 14.38 um, 312.5 fF |
| stage 2 R | rppd w 4 um, l 0.81 um, 70.07 ohm |
| stage 2 C | cmim 10.705 x 10.705 um, 173.6 fF |
| spiral | inductor3, w 4 um, s 2.1 um, d 156.46 um, 2 turns, outer 176.7 um |
| spiral L | 1.627 nH between its ends, for a boost centred at 9.80 GHz with the 130 fF load per side and the stage 2 C |
| spiral R | 10.22 ohm at 27 C (Q 10 at 10 GHz) |
| spiral C | 83.1 fF to substrate in all |
| boost | sqrt(1 + (w0 R1 C1)^2) = 4.50 dB at the centre |

The stage resistance of 70 ohm is the upper end of the 50 to 70 ohm range. The spiral is the
smallest legal inductor3 drawing among two and four turns of 4, 5 and 6 um. Four turns cannot
reach 1.6 nH at these widths, because the PCell raises the inner diameter to its own floor
(97.82 um for four turns of 6 um), and odd turns of inductor3 draw a coil that breaks TM2.b and
that the kit's LVS deck reads with a space of 0.

### Spiral model

No field solver is installed, so each spiral is the kit's inductor3 PCell with the project's own
lumped subcircuit of the same name in models/spiral.lib. The inductance comes from the geometry
by the current-sheet expression of Mohan et al., the series R from the stated Q of 10 at 10 GHz
and 27 C with aluminium's +0.35 %/K, and the capacitance to substrate from TopMetal2's area and
edge figures in the kit's Magic rules (3.233 aF/um2 and 31.175 aF/um). A quarter of the
capacitance sits at each end and half at the centre tap.

| check (`make test`) | result |
|---|---|
| inductor2 default drawing against the PCell's estimate of 33.303 pH | 35.24 pH, x1.058 |
| inductor3 default drawing against the PCell's estimate of 221.5 pH | x0.966 |
| L and C of the model in ngspice against the Tcl expressions | within 1 % |
| Q at 10 GHz and 27 C in ngspice | 10.00 |
| R at -40 C and 125 C against 27 C in ngspice | x0.7655 and x1.3430 (Q about 13.1 and 7.4) |

### Layout and extraction

layout/quad_filter.py draws the cell from the sizing JSON with SG13_dev PCells and its own
routing. The four phases sit in a pinwheel, each a quarter turn of the last, so every middle
node sees the same wiring. The inputs enter on TopMetal2 at the left, the I spiral lies above
the core and the Q spiral below it (its mirror image), and the outputs leave at the right, each
pair side by side. A keep-out of 20 um around each spiral holds only its own feeds. The cell
measures 167,032 um2 (sign-off run, quad_filter.area_um2).

Magic cannot extract a spiral, so the cell names the project's own extraction as `extracted`.
layout/extract_quad_filter.py cuts the spirals down to their terminals in a copy of the GDS,
runs Magic on the rest, adds each spiral as an inductor3 instance with cpar=0, and writes the
spiral's own capacitance as explicit capacitors, so it is counted once. klayout-pex was the
alternative; Magic was chosen because it is installed and the sign-off compares against Magic's
capacitance anyway. The extraction holds 432.8 fF of wiring (sign-off run,
quad_filter.wiring_fF), well over half of Magic's own, and no wire resistance.

| item (sign-off run) | result |
|---|---|
| drc | no violation (antennas and density not run) |
| lvs | 18 devices and 9 ports match, through the kit's KLayout deck |
| pex | 432.8 fF and 0 resistors of wiring |

### Figures

The filter bench (benches/filter.sp) drives the extracted filter from 50 ohm per side with 1 V
of differential EMF, loads each output with 130 fF, and holds the centre taps at 0.6 V. Its post
script (benches/filter_post.tcl) takes the worst over 8 to 12 GHz.

| row (sign-off run) | tt | slow | fast | limit |
|---|---|---|---|---|
| filter.iq_phase_error_deg | 2.4583 | 2.4847 | 2.4164 | 4 max |
| filter.iq_amplitude_error_db | 0.0187 | 0.0125 | 0.0247 | 1.0 max |

The sizing predicted 2.44 deg from the ideal filter, and the extracted filter measures 2.42 to
2.48 deg. The planted fault equal_stages, which gives stage 2 the R and C of stage 1, was caught
by filter_phase_balance with 11.81 deg at the slow corner (values from 3.14 to 11.81 deg, two
corners outside; sign-off run, faults).

The differential I output over the differential source EMF, from the same bench tables:

| frequency | tt | slow | fast |
|---|---|---|---|
| 8 GHz | -10.95 dB | -11.42 dB | -10.55 dB |
| 10 GHz | -10.91 dB | -11.28 dB | -10.61 dB |
| 12 GHz | -12.54 dB | -12.76 dB | -12.34 dB |

In the convention of the figures (S21 = 2 Vout/Vs) the filter gives about -4.9 dB at 10 GHz at
tt, 1.9 dB below the plan's -3 dB filter budget, and it droops by 1.6 dB towards 12 GHz.

### Invariants and studies (`make test`)

| test | result |
|---|---|
| invariant 1, equation (1) against an AC run, ideal R, C and L | 0.0000 dB, 0.0000 deg |
| invariant 1, kit rppd and cmim with an ideal L | 0.029 dB, 0.118 deg |
| invariant 1, kit devices and the lumped spiral | 1.17 dB, 8.6 deg, a listed miss (limit 0.2 dB and 1 deg) |
| invariant 2, boosted against conventional I/Q phase, kit devices | 0.0000 deg apart, I boosted by up to 4.20 dB |
| I-versus-Q load sensitivity at tt, 5 fF more on I+ | 0.118 deg/fF |

Invariant 1 with the spiral misses because equation (1) assumes a lossless L. The series R of a
Q of 10 and the spiral's shunt C move the peak and its phase. Invariant 2 holds exactly, because
equal loads on the four outputs leave the I/Q ratio of equation (2) unchanged.

## Budgets

| budget | measured | run |
|---|---|---|
| sign-off run | about 1 min on 8 cores | `signoff run signoff/phase_shifter.toml` |
| `make test` | 22 s on 8 cores (2 ngspice processes at once) | `make test` |
| `.ci/run` | 67 s on 2 cores (taskset -c 0,1), 51 s on 8 cores | `.ci/run` on a clean clone, empty HOME |
