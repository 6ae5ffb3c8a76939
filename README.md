# gomid

gomid is a Tcl tool that turns a specification into a sized, drawn and signed-off 5-bit active
vector-sum phase shifter on the IHP SG13G2 1.2 V CMOS kit. The phase shifter is a two-stage
boosted RC polyphase filter with shunt spirals, capacitor banks, a cascoded vector modulator with
sign switches and DAC tails, a bias generator and a Verilog decoder. A variable-gain amplifier on
the same tool is planned.

This release takes three cells from specification to sign-off: the quadrature filter (cell
quad_filter) with its spirals, the capacitor banks (cell cap_bank), and the vector modulator (cell
vector_modulator) with its banks, output spiral and substrate ring. The states, compression,
banks and filter benches judge the extracted modulator behind the extracted filter. The bias
generator, decoder and top cell are not built yet. The other cells, benches and views are listed
in signoff/pending with the reason each is still open.

## Use

Two commands take a fresh checkout to a result:

    make        # tables, size, netlist, layout, extraction, retune, banks and sign-off of the default specification
    make test   # the tcltest suite (tests/all.tcl)

Each flow step is a Makefile target and a `gomid` subcommand, so you can stop after any step and
look at what it wrote. Each step ends with a line `gomid STEP took N s`, and `.ci/run` prints the
time of each step, of each sign-off group and of `make test` at its end. Every step writes under build/NAME/ only, where NAME is the root name of
the specification file (build/xband/ for specs/xband.tcl). That name may hold letters, digits,
'_', '.' and '-', and may not be signoff, tests, extracted or runs, which other tools use.

| target | command | writes |
|---|---|---|
| tables | `bin/gomid tables -spec FILE` | build/NAME/gmid/CORNER.tsv for tt, ss, ff, sf and fs, the gm/ID tables of sg13_lv_nmos, from ngspice runs in build/NAME/runs/gmid/. With -per-length, one run a length into gmid_per_length/ |
| size | `bin/gomid size -spec FILE` | build/NAME/design/sizing.tcl and quad_filter.json, trial layouts in build/NAME/tune/ and ngspice runs in build/NAME/runs/, and prints what it chose and why. It makes the tables first where they are missing |
| netlist | `bin/gomid netlist -spec FILE` | build/NAME/cells/quad_filter.spice, vector_modulator.spice and cap_bank.spice, models/spiral.inc, benches/filter.sp, states.sp, compression.sp and banks.sp, design/control.txt (the DAC codes of the 32 states), design/bank_table.txt, the extraction's descriptions design/quad_filter.json and vector_modulator.json, and signoff/ with the limits and configuration phase_shifter_NAME |
| layout | `bin/gomid layout -spec FILE` | build/NAME/gds/quad_filter.gds, cap_bank.gds and vector_modulator.gds (KLayout, layout/*.py), then the substrate-ring check of the modulator |
| extract | `bin/gomid extract -spec FILE` | build/NAME/extract/quad_filter.spice and vector_modulator.spice, the project's own extraction |
| retune | `bin/gomid retune -spec FILE` | the output spiral and its rppd sized again for the drawn output node (the extracted modulator's output admittance against the schematic's), then the netlist, layout and extract steps again; one pass |
| banks | `bin/gomid banks -spec FILE` | the bank table chosen again with the shift of each state's C_I - C_Q that the extracted modulator shows at tt, then the netlist step again |
| filter | `bin/gomid filter -spec FILE` | the filter sized again over its trial layouts, with the modulator of the written sizing kept as it is (its DAC codes and bank table too), then the netlist step. `make filter` adds the layout and extract steps |
| redraw | `make redraw` | the netlist, layout and extract steps again from the written sizing, without sizing again |
| study | `bin/gomid study -spec FILE` | the one-time compression study: every state at tt, slow and fast on the schematic modulator behind the extracted filter, into build/NAME/study/. `make study`, outside the default flow |
| budget | `bin/gomid budget -spec FILE` | the output node's capacitance and conductance at tt, 27 C and 10 GHz on the built schematic and own extraction, split into cascode junctions, overlaps, channel and wiring and checked against node_deck within 1 %, and the own extraction's capacitance on outp against Magic's in `signoff extract` of the layout without its spiral (within 10 %), into build/NAME/studies/node_budget.md. `make node-budget`, outside the default flow |
| headroom | `bin/gomid headroom -spec FILE ?-netlist NETLIST?` | the sizing's headroom check (below) on build/NAME/cells/vector_modulator.spice, or on another modulator netlist with the same pins and transistors, under the written sizing, bias and control table. It prints the least margin, the greatest switch drop and the least tail with where each was found, and fails with the cases that break a rule. Runs go to build/NAME/runs/headroom/, one folder a netlist name. `make headroom NETLIST=FILE` |
| load | `bin/gomid load -spec FILE` | the filter's I/Q balance and the modulator's input conductance and capacitance in every state, with the states and banks figures, into build/NAME/studies/filter_load/. `make load CORNERS="tt slow fast"`, outside the default flow |
| neutralise | `bin/gomid neutralise -spec FILE` | the load study with neutralising cmim on the pairs in copies of the schematic and the extracted modulator, each with its bank table chosen again, into build/NAME/studies/neutralise/ and filter_load/. `make neutralise SCALE=1.3` |
| dummy | `bin/gomid dummy -spec FILE` | the load study with a dummy tail on every path at code 0, into build/NAME/studies/dummy/ and filter_load/ |
| signoff | `signoff run CONFIG` | build/signoff/phase_shifter/ with report.json and spec/table.md. For another specification, two runs and the pending step (see Your own specification) |
| pending | `bin/gomid pending -spec FILE` | build/NAME/signoff/pending, the open items of another specification's sign-off, from the report of its first run in build/signoff/phase_shifter_NAME.first/ |

The netlist, layout and extract steps take the written sizing as it is. Where it is missing
they stop and ask for the size step, and where it is older than the specification or a file in
lib/gomid/ they say so and go on. `make` always runs the size step, which reuses every ngspice run
whose deck and inputs are unchanged.

`make SPEC=FILE` takes another specification through the same steps. The default is
specs/xband.tcl, which `make` signs off with the committed signoff/phase_shifter.toml. Any other
specification is signed off with the configuration that the netlist step wrote for it,
build/NAME/signoff/phase_shifter_NAME.toml, and its own list of open items (see Your own
specification). An unknown, missing, mistyped or out-of-range key
stops the tool with a message that names the key, before anything is written. Headers of the
written files name the specification by its path from the project's root, or by its file name
alone when it lies outside the project.

The committed cells/, models/spiral.inc, the four benches and design/bank_table.txt are copies of
build/xband/. After a change to the sizing or the bench writer, `make views` rebuilds them from
the default specification and copies them over, for you to commit. `make copy-views` copies
what is built without building it, which the planted faults use after their own build. The sign-off compares each
of them with the built one in its rebuilt check. The spiral model is named .inc, because that
check reads every .lib file as Liberty.

## Your own specification

Copy specs/xband.tcl, change the keys (see Specification), and run the whole flow on it:

    make SPEC=myspec.tcl

Every step writes under build/myspec/. The sign-off of your design is judged by the limits that
the netlist step wrote for it, build/myspec/signoff/phase_shifter_myspec.limits.toml, which hold
your corners, current budget and band. `make SPEC=tests/cases/spec/nine_to_eleven.tcl` on a
clean build/ (commit 5d13ab5, two cores) took 32 minutes and ended in SIGNOFF OPEN, with
mean_gain, filter_phase_balance and filter_amplitude_balance missed by the design and the rows of
unbuilt benches open. The sign-off target alone, run apart on the same two cores, took 23 minutes.

The sign-off target runs `signoff` twice from build/myspec/, which signoff takes as the project's
root, so that its list of open items is build/myspec/signoff/pending and not the committed
signoff/pending of the default design.

1. The first run has no list. Its report goes to build/signoff/phase_shifter_myspec.first/, and
   it may end in SIGNOFF FAIL.
2. `gomid pending` writes the list from that report. A spec row that your design misses by a
   measured figure gets a row that quotes the figure and the limit from the report. A spec row
   whose bench is not built yet (gain_drift, bias_current_drift and the model rows) gets the
   committed list's row, and the cells and views that are not built yet get theirs. Any other
   failure, such as a crashed bench, a missing file or a DRC or LVS error, gets no row. It is
   named in a comment at the top of the list and fails the second run.
3. The second run is your sign-off. Its report goes to build/signoff/phase_shifter_myspec/.

SIGNOFF OPEN at the end means that everything that failed is on your list, because your design
misses a row or because a block of the plan is not built yet. It is not a sign-off. Read the
list to see which rows your design misses and by how much. SIGNOFF PASS would mean that nothing
failed. SIGNOFF FAIL means that something failed that no row covers. A row that was written
from a figure of the first run and no longer fails in the second also fails the run, because
signoff does not accept a row under which nothing fails.

The list is written from the report of a run rather than from the sizing's predictions, because
the extracted design departs from the predictions, so a list made in advance would name rows
that pass and miss rows that fail. For the default design (build/xband/ at commit dd1c285) the
size step predicts a mean gain of -7.6 dB and a filter phase balance of 2.1 deg at tt, where
signoff/pending gives -13.7 dB and 7.9 deg on the extracted cells. For nine_to_eleven the size
step predicts -10.22 dB at slow and the sign-off measures -16.18 dB. The size step still prints
each row that its predictions miss, with the margin, so that you can see a likely miss before
you draw anything.

## Sizing

The size step chooses the stage resistance, places the two poles over the kit's RC spread, and
tunes the spirals with the wiring that the drawn cell adds.

1. It runs ngspice on the sized rppd and cmim at typ, wcs and bcs and at every temperature of
   the specification, and takes the least and greatest RC over every pairing of resistor and
   capacitor corner against typ at the nominal temperature. The rppd's contact ends follow
   neither its sheet corner nor its temperature coefficient, so the sheet resistance alone
   would overstate the spread.
2. It compares stage resistances of 70 to 140 ohm on its own nodal model of the two-stage
   filter with the spirals, the source and the load. For each it prints S21 at the band's
   middle at the three corners, the worst S11 over the band, the quadrature error per fF of
   extra load on one output, and the largest bank unit that keeps the filter row with 1 deg
   left for layout. It takes the least resistance whose S21 at the slow corner reaches -3 dB,
   the filter's share of the gain budget. Every dB of filter gain above that costs a dB of
   input P1dB, and every dB below it a dB of mean gain.
3. It draws and extracts the sized cell under build/NAME/tune/, measures the wiring
   capacitance at each output and input (the extracted against the schematic netlist, by an
   ngspice AC run) and the wiring resistance in series with each part, and sizes again with
   them. It does this twice. The rppd are shortened by their wiring resistance, and the spiral
   resonates the output node with its wiring at the band's geometric centre.

The sizing refuses a stated spiral Q above the metal-only Q of the drawn spiral (TopMetal2 and
its leads and vias, with skin effect but without current crowding or substrate loss), with a
message that names spiral_q.

## gm/ID tables

The tables step runs one ngspice process per corner of cornerMOSlv.lib (tt, ss, ff, sf and fs),
so the models load once a corner. The lengths 0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um are
instances of sg13_lv_nmos (W 10 um, ng 4) on shared gate, drain and bulk sources. The control
script loops over the specification's temperatures and over VSB of 0, 0.2, 0.4 and 0.6 V, and
one nested DC sweep takes VGS in 20 mV steps and VDS in 40 mV steps from 0 to the highest supply.
Only sg13_lv_nmos is tabled, because the design has no pmos.

| column | meaning |
|---|---|
| corner, temp, l, vsb, vds, vgs | the point (C, m, V) |
| id, gm, gds | drain current and conductances, per 10 um |
| cgg, cgs, cgd | PSP's intrinsic capacitances plus the overlaps cgsol and cgdol |
| cdd | PSP's intrinsic drain capacitance plus cgdol and the drain junction cjd |
| vdsat | PSP's vdss |

The lookup in lib/gomid/gmid.tcl takes L and temperature as tabled and interpolates VSB, VDS and
VGS linearly. It gives a device's figures at a point for any width, and the width and VGS that
carry a drain current at a gm/ID on the branch above 1 uA per 10 um. A request outside the
table is an error.

## Modulator sizing

After the filter, the size step sizes the modulator from the tables and then proves it by
ngspice runs of its own netlist.

1. Each path carries 0.6 of current_budget at full code. The pair (L 0.13 um) takes a gm/ID of
   11 at tt, the DAC unit (L 0.5 um, 6 bits) a VDSAT of 0.095 V at ss and the coldest
   temperature. The tail voltage is the unit's VDSAT plus 50 mV and a 20 mV guard at the coldest
   and hottest temperature of any corner, and the cascode takes the fewest fingers whose VGS at
   ss and the lowest supply leaves the pair its VDSAT and 50 mV above that tail.
2. The replica (a pair-density device over rppd) sets the pair gate bias, vcm, which reaches the
   filter's centre taps. Its current must rise with temperature, so until the bias generator
   exists the benches feed it from a stand-in: a voltage across an rppd like the replica's,
   copied into irep. For the default specification that line is 211.7 mV at 27 C, rising
   0.125 %/K, across an rppd of w 1 um, l 9.97 um (80.0 uA at 27 C). The bias generator must
   deliver that line, and so must a user who drives irep in this release: a voltage proportional
   to absolute temperature in its place fails invariant 4 at the slow corner. The sizing moves
   the line until the simulated tail meets the plan at both temperature ends. The DAC reference
   copies one DAC branch (pair-density cascode on vcm, an on switch, the unit) and drives the
   gate line through a follower.
3. The output node's capacitance is measured without the load, and an inductor3 spiral with its
   centre tap at vdd resonates it at the band's centre. An rppd from each output to vdd brings
   the node to a 7 dB output return loss at the centre. The rest of the node's resistance goes
   to gain, which the slow corner's mean gain needs.
4. ngspice gives each path's complex gain and gate admittance at every DAC code, at tt, slow and
   fast process each at the three temperatures, over 8 to 12 GHz. One run a corner holds copies
   of the modulator, each between its own ideal sources, and steps through the temperatures. The
   I path is simulated at 14 sampled codes (0 to 4, then gaps that grow to 11 codes) with the Q
   path at the code that goes with it, because the other path's current changes the output's
   load. Further copies at full I code, with the Q path off and at six codes, give that load
   against the Q path's tail current. A DC sweep of the I code in the same run gives every code's
   tail and supply current. The gain (log magnitude and phase) and admittance of every other code
   come from a monotone cubic in tail current through the sampled codes, the gain taken without
   its partner's load and then given the load of the code's own partner. Against a run of every
   code one after the other, the interpolated codes were within 0.012 dB, 0.073 deg, 0.055 fF and
   0.006 mS at the nine points and nine frequencies (the second characterisation of `gomid size`
   on specs/xband.tcl at dd1c285, interpolated as at de3086b). The filter's final layout is drawn and extracted under tune/final, and
   ngspice gives its open-circuit outputs and 4 x 4 output impedance at the same points.
5. State 0 takes the full I code. Every other state takes the signs of its quadrant and, from
   the codes within three of the ideal magnitudes, the pair that gives the least worst vector
   error |S21(k)/S21(0) - exp(j k 11.25 deg)| over all those points. The figures of the three
   locked corners are then predicted from the same data.
6. The headroom check runs every state at the nine points of three temperatures and three
   supplies for each of tt, ss, ff, sf and fs. Every transistor that carries current must have
   VDS at least 50 mV above PSP's VDSAT, and every switch that is on must drop 30 mV or less. A
   device under 1 % of its own largest current is off. Otherwise the sizing stops and lists the
   cases.

The sizing warns when the modulator's mean input capacitance differs from filter_load by more
than 10 %, because the filter is sized with filter_load.

Last, the size step compares its predictions with the rows of the limits that the netlist step
will write for the specification. These are the modulator's rms phase and gain error, mean gain
and supply current at each corner, and the filter model's I/Q phase and amplitude error with
filter_load as its load. It prints each row that a prediction misses, with the margin. For
tests/cases/spec/nine_to_eleven.tcl it prints
`row mean_gain: predicted -10.22 dB at slow misses the minimum of -10 dB by 0.22 dB`.

## Capacitor banks

Each pair's input capacitance grows with its DAC current, so the filter would see different loads
on I and Q in most states. Each differential input carries a cap_bank: four binary bits a side,
bit k of 2^k unit devices. A unit is an sg13_lv_nmos gate on the input with its source and drain
on the bit's line, bank_ibk or bank_qbk. With the line low the channel is inverted and the unit adds
its gate capacitance; with the line at vdd it is depleted. Because the unit is the pair's own kind
of gate, it follows the pair over process.

1. The first path characterisation, without banks, gives the largest |C_I - C_Q| per side over
   the codes in use at every point. Fifteen units must cover it with one to spare, so the unit is
   that spread over 14. The unit's width at L 0.5 um comes from the tt table at 27 C: the total
   gate capacitance with the gate at the pair's bias and VDS 0, less the least that the table
   holds (VGS 0 at its largest VSB).
2. The paths are characterised again with the banks in the cell, with each bank's admittance a
   unit, and the codes are chosen again, each candidate with the bank units that balance it.
3. The bank study runs the modulator between ideal sources that drive both paths
   differentially about vcm, every state at tt, ss, ff, sf and fs, each at the three temperatures and
   the nominal supply. The per-side capacitance of each gate is Im(Y)/omega at 10 GHz, and C_I and C_Q
   are the means of the p and n gates. The one table (state to I and Q units) takes, for each
   state, the units that make the largest |C_I - C_Q| over the fifteen points least, in units of each
   point's smallest unit (bit 0 on less off). The study then runs again with the table applied.

After extraction, the banks step measures the drawn modulator's C_I - C_Q of every state at tt and
the nominal temperature, adds its shift from the schematic's to every point of the study, scales
each point's unit as the drawn banks scale it, and chooses the table again. It checks the table
on the extracted cell at tt. The table is design/bank_table.txt, a committed view that the
netlist step writes. A bit of 1
adds its units and drives its pin low. The test invariant-4 runs the study on the built cells
with the committed table and asks for one unit or less at every state and point.

## Modulator layout and extraction

layout/cap_bank.py and layout/vector_modulator.py draw their cells from the built netlists, so
every width, length, finger count and the spiral's size follow the sizing, and a netlist line
that they cannot draw stops them. Both place SG13_dev PCells and route them on their own. The
I half lies above the output axis and the Q half is its mirror image below. Each half stacks,
from the axis outward, its sign cascodes, its pair with the bank units beside it, and its DAC
rows of switch and unit, with the reference branch in the outermost Q row. The pair's p and n
fingers alternate two at a time around their own drain strips in two PCells, and the two gate
tracks swap places between the PCells, so that each input sees the other alike. Each PCell has
as many places for each side as the larger device needs, and a device with fewer fingers (a
pair of unlike devices, or an odd count of finger pairs, which the second PCell takes one fewer
of) leaves its free places as dummies, spread along the PCell, whose gate, drain and source lie
on the tail. A pair device of an odd finger count, or of another finger width or length than its
partner, stops the drawing. A Metal4 bridge takes the pair's source straight to the first DAC row. The inputs
enter on Metal5 at the left. The outputs leave on TopMetal1 to the right, past the output spiral
and its rppd loads. A closed p+ ring (Activ, pSD, Cont, Metal1) tied to
vss surrounds the cell, and every port is labelled on metal in the top cell. The pair drains and
tails carry labels too, for the extraction.

`$PYTHON_EXE layout/ring_check.py GDS CELL` is the project's own check of that ring: a merged
p+ loop with a hole, contacts along all of it under Metal1 that reaches a vss label through the
metal stack, and every gate of the cell inside the hole. It prints each finding and a last line
`ring: pass` or `ring: FAIL` with the reason, and exits non-zero on a fail or on any input it
cannot read. The layout step runs it on the drawn modulator and stops when it fails.

The check and the extraction run under `$PYTHON_EXE`, or the first python3 on PATH when it is
not set, while the drawings run inside the klayout binary. Their KLayout versions can differ, so
.ci/run prints the Python and its KLayout module first, and tests/ring.test runs every case under
that Python and again under every other python3 on PATH that imports klayout (on the CI machine
/opt/eda/bin/python3 with KLayout 0.30.12 and /usr/bin/python3 with 0.30.8). Each merge in the
check names its corner coherence, because KLayout 0.30.8 does not merge a region again after its
coherence is changed, which hid the corner touch of a kissing ring.

layout/extract.py extracts both cells with spirals the same way: Magic runs on a copy with the
spirals cut down to their pins, once for capacitance and once for resistance, and each spiral
comes back as an inductor3 with cpar=0 and its own capacitance as explicit capacitors, so that
it is counted once. The description that the netlist step writes (design/CELL.json) names the
ports, the spirals with their sizes, the number of fingers Magic must find, and, for the
modulator, the nets that keep their wiring resistance (the gates and the tails) and each device
of several fingers on them. Parallel fingers whose nodes all agree become one instance with
their widths, fingers and junctions summed, and dummies (every terminal on vss, or drain, gate
and source on one net) are left out. The fingers of a pair or a DAC switch lie on different
nodes of the resistive gate or tail, so they stay apart, and each is written as its share of the
whole device: the device's w and ng, its own junctions scaled up to the device, and m its part
of the fingers. The kit's model gives every instance the outer fringe capacitance of a whole
device, and the pair's 60 fingers written one by one carried about 59 fF more gate capacitance
a device than the schematic's single card. The study deck studies/finger_model.sp compares the forms
at 10 GHz (run `OMP_NUM_THREADS=1 ngspice -b studies/finger_model.sp` from the project root), and
tests/finger.test holds the extraction to the shares form.

Magic runs under `setarch -R`, without address randomisation. With it, the same GDS gave six
different resistance networks in seven runs, and one of them stopped a bench's operating point.

## States and compression benches

benches/states.sp puts quad_filter and vector_modulator between a differential source of 1 V
EMF with port_impedance per side and the output port, both behind ideal 100 pF DC blocks. For
each of the 32 states of the control table it takes the supply current at the operating point,
S21 and S11 over 8, 8.5 ... 12 GHz, and S22 with the output driven. The control lines follow
{vdd}. The post script, `tclsh benches/states_post.tcl LOW HIGH ZPORT`, prints the figures.

| figure | definition |
|---|---|
| rms_phase_error_deg | rms over the 32 states of arg S21(k) - arg S21(0) - k x 11.25 deg, wrapped, worst over the band |
| rms_gain_error_db | rms of the 32 gains in dB about their mean, worst over the band |
| mean_gain_10ghz_db | mean of the 32 gains in dB at the band's middle |
| supply_current_ma | largest DC current from vdd over the states, the reference stand-ins included |
| input_return_loss_db, output_return_loss_db | least over the states and the band |

Each state sets its bank bits from the bank table as well as its signs and DAC codes.

benches/compression.sp drives a tone at the band's middle at -26, -6, -4 and -2 dBm of available
power in one ngspice run, for state 3, with a 1 ps largest step, 1.5 ns of settling and a 1 ns
window. `tclsh benches/compression_post.tcl TONE ZPORT STATE...` takes each
gain from the tone's Fourier coefficient over whole periods, against the -26 dBm step, and
interpolates the 1 dB point in dB between the two steps that straddle it. Where no step
compresses by 1 dB, it prints the top step and a note that the figure is a lower bound. The
driven state is the one that the one-time study found least at every corner (state 19 repeats it
with both signs turned). On the extracted modulator each transient takes minutes, so the next
least state, 11, is left to the study.

benches/banks.sp drives the four gates of the modulator from ideal sources, differentially about
vcm, and writes the currents and voltages of each gate at the band's middle for every state with
its bank bits. A lone cap_bank on the same bias gives the smallest unit, bit 0 on less off.
`tclsh benches/banks_post.tcl` prints cap_difference_units, the largest |C_I - C_Q| per side over
the states divided by that unit.

## Sign-off configuration of a specification

The netlist step writes the limits and the configuration of every specification. The limits
are the locked signoff/phase_shifter.limits.toml with three changes. The corner tt takes the
nominal supply and temperature, slow takes the lowest supply and the highest temperature, and
fast the highest supply and the lowest temperature. The supply_current row takes its maximum
from current_budget. The text of each row gives the specification's band, the band's middle,
its temperature and supply ranges and its number of states. Process, rppd and cmim corners stay
as locked. For specs/xband.tcl the result equals the locked file byte for byte. A locked copy that lacks one of the three corners,
a corner's vdd or temp, or the supply_current row, or that holds a line the tool cannot read,
stops the netlist step with a message.

The configuration includes only those limits. It is run from build/NAME/, which signoff takes
as the project's root, so its paths (the schematics, the layouts, the extractions, the spiral
model and the four benches) are relative to that folder, and the post scripts are named as
../../benches/. It passes the band and the port impedance to the post scripts. quad_filter and
vector_modulator are signed off on the own extraction, cap_bank on Magic's. It has no [[fault]]
and no [[rebuilt]] entry, which the committed configuration keeps for the default
specification. Because the root is build/NAME/, signoff finds no ../shared/lock there, and its
lock check is not applicable. The open items of such a run are build/NAME/signoff/pending (see
Your own specification).

## Filter bench

benches/filter.sp (for a specification, build/NAME/benches/filter.sp) drives quad_filter from a
differential source of 1 V EMF with port_impedance per side behind ideal DC blocks, loads its
outputs with vector_modulator, whose vcm holds the centre taps, and sweeps `ac lin 41` over the
band. The modulator takes each of its states in turn, with its DAC codes and bank bits, so the
filter sees the modulator's own input, its conductance included, and the deck appends each
state's VI and VQ to filter_states.txt. It then runs the state that the bank study finds worst
once more and writes filter_ac.txt, for the match and the gain. The odd count puts the band's
arithmetic middle on the grid. The post script, `tclsh benches/filter_post.tcl LOW HIGH ZPORT`,
reads both tables and prints four figures and a note that names the worst states.

| figure | definition |
|---|---|
| iq_phase_error_deg | worst \|arg(VQ/VI) - 90 deg\| over the band and every state as the load |
| iq_amplitude_error_db | worst \|20 log\|VQ/VI\|\| over the band and every state as the load |
| input_return_loss_db | least -20 log\|S11\| over the band, S11 = (Zin - 2 ZPORT)/(Zin + 2 ZPORT) with Zin the differential input impedance, at most 120 dB, in the bank study's worst state |
| mid_gain_db | 20 log(2\|VI\|/\|VS\|) at the band's arithmetic middle, the transducer gain S21 from the source EMF, in that state |

Only the first two are judged by rows of the locked limits. The other two are printed for the
design review.

## Filter load study

Each state loads the filter differently. A pair with
current takes a real input conductance that an off pair does not, about 2 mS a side at 10 GHz,
because the drain's swing reaches the gate through Cgd while the drain node's own capacitance turns
the feedback's phase. The banks balance
capacitance only. `gomid load` runs three benches over the 32 states at each corner that you name
with -corners (tt, slow, fast): the filter bench in each state in turn (filter_states.txt), the
banks bench for each gate's admittance at the band's middle, and the states bench. The modulator
is the extracted one, with the DAC codes of design/control.txt and the bank units of
design/bank_table.txt, unless -cell names another netlist or -table another bank table. It writes
build/NAME/studies/filter_load/LABEL_CORNER.txt, LABEL being extracted or the root name of the
-cell file. The header names the command, the inputs and the run folders, and carries the states
and banks figures of the run. Each state's line holds:

| column | meaning |
|---|---|
| I code, Q code | signed DAC codes; d marks a dummy path |
| I/Q units | bank units of the state |
| phase, amplitude | the filter bench's two figures with the modulator in that state as the load |
| G_I, G_Q | Re(Y) of each path's gates at the band's middle, the mean of p and n (mS) |
| C_I, C_Q | Im(Y)/omega of the same (fF) |

`gomid neutralise` sizes a square cap_cmim of -scale times the pair's Cgd (PSP's cgd with the
overlap, from an operating point of the sizing's cell at tt, the nominal temperature and full
code) and puts one from each pair gate to the drain of the other side (ip to din, in to dip, qp
to dqn, qn to dqp). It writes the schematic with them and a copy of the extracted cell with the
same cards before its `.ends`, into build/NAME/studies/neutralise/, chooses the bank tables again
(the schematic's from the study of every point, the drawn copy's as the banks step does), and
runs the load study on both and on the schematic without them. The sizing writes the same
neutralisers into the cell when the specification's neutraliser is above 0 (1.3 in specs/xband.tcl),
and the layout draws them left of the input stacks: each Metal5 plate hangs from its input's
line, and each TopMetal1 top plate is led down to a stack on the other side's drain track.

`gomid dummy -code N` runs each path that a state leaves at code 0 at code N instead, with both
its sign cascodes on, so the pair's current reaches both outputs alike. The bank units come from
a banks bench run on the extracted cell without banks at tt, in steps of the drawn cell's unit.

## Specification

The specification is a Tcl file of `key value` lines, in SI units.

| key | default | meaning |
|---|---|---|
| kit | ihp-sg13g2 | process kit under $PDK_ROOT |
| band | 8e9 12e9 | band edges (Hz), within 5 to 16 GHz and at most 2:1 |
| supply | 1.08 1.20 1.32 | supply range and nominal (V) |
| temperature | -40 27 125 | temperature range and nominal (C) |
| current_budget | 8e-3 | supply current budget (A) |
| port_impedance | 50 | port impedance per side (ohm) |
| corner_libraries | mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib | the kit's corner libraries |
| bits | 5 | phase bits |
| filter_load | 380e-15 | load of each filter output per side (F), the mean input capacitance of the drawn modulator with its banks |
| spiral_q | 10 10e9 27 | spiral quality factor, the frequency (Hz) and temperature (C) at which it holds |
| neutraliser | 1.3 | neutralising cmim from each pair gate to the other side's drain, as a multiple of the pair's Cgd at tt, the nominal temperature and full code, from 0.5 to 2; 0 draws none |

Every key is checked. In this release the keys change the following.

| key | what it changes in this release |
|---|---|
| kit | the folder of the kit's models that the sizing reads and simulates |
| band | the filter's sizing and its study, the modulator's output spiral (tuned at the band's centre), the sweeps of the benches, and the band of their post scripts |
| supply | the vdd of the corners tt, slow and fast of the generated configuration, the tables' VGS and VDS range, and the modulator's characterisation and headroom points |
| temperature | the temp of those corners, the tables, the RC spread runs, the spiral's R, and the modulator's tail voltage, characterisation and headroom points |
| current_budget | the maximum of the supply_current row of the generated limits, and the modulator's path current (0.6 of it at full code) |
| port_impedance | the filter's source and benches, the modulator's output match, and the reference of every return loss |
| corner_libraries | the libraries of every ngspice run of the sizing |
| neutraliser | the four cmim of the modulator's netlist and layout, sized before the DAC codes and banks are chosen |
| bits | the number of states of the control table and the benches |
| filter_load | the study's model and the spiral's sizing, and the load per side of the filter bench; the sizing warns when it differs from the modulator's mean input by more than 10 % |
| spiral_q | the series resistance of the spiral model, checked against the metal-only Q |

## Tools

The flow needs tclsh 8.6 with tcllib, ngspice 45, KLayout with the kit's PCells, Magic (for the
own extraction), setarch from util-linux, GNU make and patch, and the machine's `signoff` command. `signoff` is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF
OPEN means that all that failed is on the pending list, which is not a sign-off.

Set PDK_ROOT to the folder that holds ihp-sg13g2. The tool sets PDK=ihp-sg13g2 for every run,
because the machine's default kit is another one.

Every ngspice run has a folder of its own, with its deck, log, exit code and inputs.key. A step
runs as many ngspice processes at once as the processors it may use (what `nproc` prints without
OMP_NUM_THREADS, which every run sets to 1), or N with `-j N`. That key
holds the ngspice version and a SHA-256 hash of every file that the deck reads, the kit's model
and OSDI files included. A finished folder is used again only while its deck and its key are
unchanged.

## Files

| folder | contents |
|---|---|
| bin/gomid | command line |
| lib/gomid/ | the Tcl package (spec, ngspice, gmid, filter, spiral, modulator, banks, netlist, bench, measure, config, pending, budget, load, flow) |
| specs/ | specifications, xband.tcl the default |
| cells/, models/ | the filter, bank and modulator netlists and the spiral model, copies of the default specification's |
| benches/ | the filter, states, compression and banks benches, copies of the default specification's, and their post scripts |
| layout/ | KLayout Python: the three cells' drawings (quad_filter.py, cap_bank.py, vector_modulator.py), the own extraction (extract.py) and the substrate-ring check (ring_check.py) |
| design/ | the bank table, a copy of the default specification's |
| signoff/ | phase_shifter.toml for the default specification, the locked limits copy, pending |
| tests/ | tcltest files and all.tcl, own inputs in tests/cases/, fault patches in tests/faults/ |
| doc/ | report.md and design_review.rst |

The limits file signoff/phase_shifter.limits.toml is a copy of the project's locked
specification, taken with `rsync -rl --exclude pending ../shared/lock/ .` from the project's
root. `signoff run` compares the copy with the lock.
