# gomid

gomid is a Tcl tool that turns a specification into a sized, drawn and signed-off 5-bit active
vector-sum phase shifter on the IHP SG13G2 1.2 V CMOS kit. The phase shifter is a two-stage
boosted RC polyphase filter with shunt spirals, capacitor banks, a cascoded vector modulator with
sign switches and DAC tails, a bias generator and a Verilog decoder. A variable-gain amplifier on
the same tool is planned.

This release builds the first block, the quadrature filter (cell quad_filter) with its spirals,
from specification to sign-off. The other cells, benches and views are listed in
signoff/pending with the reason each is still open.

## Use

Two commands take a fresh checkout to a result:

    make        # size, netlist, layout, extraction and sign-off of the default specification
    make test   # the tcltest suite (tests/all.tcl)

Each flow step is a Makefile target and a `gomid` subcommand, so you can stop after any step and
look at what it wrote. Every step writes under build/NAME/ only, where NAME is the root name of
the specification file (build/xband/ for specs/xband.tcl). That name may hold letters, digits,
'_', '.' and '-', and may not be signoff, tests, extracted or runs, which other tools use.

| target | command | writes |
|---|---|---|
| size | `bin/gomid size -spec FILE` | build/NAME/design/sizing.tcl and quad_filter.json, trial layouts in build/NAME/tune/ and ngspice runs in build/NAME/runs/, and prints what it chose and why |
| netlist | `bin/gomid netlist -spec FILE` | build/NAME/cells/quad_filter.spice, models/spiral.lib, benches/filter.sp, and signoff/ with the limits and configuration phase_shifter_NAME |
| layout | `bin/gomid layout -spec FILE` | build/NAME/gds/quad_filter.gds (KLayout, layout/quad_filter.py) |
| extract | `bin/gomid extract -spec FILE` | build/NAME/extract/quad_filter.spice, the project's own extraction |
| signoff | `signoff run CONFIG` | build/signoff/phase_shifter/ (phase_shifter_NAME/ for another specification) with report.json and spec/table.md |

The netlist and layout steps take the written sizing. Where it is missing, or older than the
specification or any file in lib/gomid/ or layout/, they size again first.

`make SPEC=FILE` takes another specification through the same steps. The default is
specs/xband.tcl, which `make` signs off with the committed signoff/phase_shifter.toml. Any other
specification is signed off with the configuration that the netlist step wrote for it,
build/NAME/signoff/phase_shifter_NAME.toml. An unknown, missing, mistyped or out-of-range key
stops the tool with a message that names the key, before anything is written. Headers of the
written files name the specification by its path from the project's root, or by its file name
alone when it lies outside the project.

The committed cells/quad_filter.spice, models/spiral.lib and benches/filter.sp are copies of
build/xband/. After a change to the sizing or the bench writer, `make views` rebuilds them from
the default specification and copies them over, for you to commit. The sign-off compares the
netlist and the bench with the built ones in its rebuilt check. It cannot read a .lib file
other than as Liberty, so the test flow-views-1 compares the spiral model instead.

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

## Sign-off configuration of a specification

The netlist step writes the limits and the configuration of every specification. The limits
are the locked signoff/phase_shifter.limits.toml with three changes. The corner tt takes the
nominal supply and temperature, slow takes the lowest supply and the highest temperature, and
fast the highest supply and the lowest temperature. The supply_current row takes its maximum
from current_budget. Process, rppd and cmim corners stay as locked. For specs/xband.tcl the
result equals the locked file byte for byte. A locked copy that lacks one of the three corners,
a corner's vdd or temp, or the supply_current row, or that holds a line the tool cannot read,
stops the netlist step with a message.

The configuration includes only those limits, so `signoff run` reports that its limits are
its own and not the locked ones. It names the folder build/NAME/ for the schematic, the layout,
the extraction, the spiral model and the filter bench, and passes the band and the port
impedance to the bench's post script. It has no [[fault]] and no [[rebuilt]] entry, which the
committed configuration keeps for the default specification. The rows of blocks that are not
built yet stay open through signoff/pending, whose keys phase_shifter*:... cover every
configuration named phase_shifter_NAME.

## Filter bench

benches/filter.sp (for a specification, build/NAME/benches/filter.sp) drives quad_filter from a
differential source of 1 V EMF with port_impedance per side, loads each output with
filter_load, holds the centre taps at 0.6 V, and sweeps `ac lin 41` over the band. The odd count
puts the band's arithmetic middle on the grid. The post script, `tclsh benches/filter_post.tcl
LOW HIGH ZPORT`, reads the deck's table and prints four figures.

| figure | definition |
|---|---|
| iq_phase_error_deg | worst \|arg(VQ/VI) - 90 deg\| over the band |
| iq_amplitude_error_db | worst \|20 log\|VQ/VI\|\| over the band |
| input_return_loss_db | least -20 log\|S11\| over the band, S11 = (Zin - 2 ZPORT)/(Zin + 2 ZPORT) with Zin the differential input impedance, at most 120 dB |
| mid_gain_db | 20 log(2\|VI\|/\|VS\|) at the band's arithmetic middle, the transducer gain S21 from the source EMF |

Only the first two are judged by rows of the locked limits. The other two are printed for the
design review.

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
| filter_load | 130e-15 | load of each filter output per side (F), until the modulator is sized |
| spiral_q | 10 10e9 27 | spiral quality factor, the frequency (Hz) and temperature (C) at which it holds |

Every key is checked, but in this release only the filter is built, so the keys change the
following.

| key | what it changes in this release |
|---|---|
| kit | the folder of the kit's models that the sizing reads and simulates |
| band | the filter's sizing and its study, the sweep of the filter bench, and the band of its post script |
| supply | the vdd of the corners tt, slow and fast of the generated configuration |
| temperature | the temp of those corners, the temperatures of the RC spread runs, and the spiral's R at the study's slow and fast corners |
| current_budget | the maximum of the supply_current row of the generated limits |
| port_impedance | the source of the study's model, the source resistance per side of the filter bench, and the S11 reference of its post script |
| corner_libraries | the libraries of the RC spread runs and of the trial extraction's AC runs |
| bits | nothing yet, it is checked only |
| filter_load | the study's model and the spiral's sizing, and the load per side of the filter bench |
| spiral_q | the series resistance of the spiral model, checked against the metal-only Q |

## Tools

The flow needs tclsh 8.6 with tcllib, ngspice 45, KLayout with the kit's PCells, Magic (for the
own extraction), GNU make and patch, and the machine's `signoff` command. `signoff` is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF
OPEN means that all that failed is on the pending list, which is not a sign-off.

Set PDK_ROOT to the folder that holds ihp-sg13g2. The tool sets PDK=ihp-sg13g2 for every run,
because the machine's default kit is another one.

Every ngspice run has a folder of its own, with its deck, log, exit code and inputs.key. That key
holds the ngspice version and a SHA-256 hash of every file that the deck reads, the kit's model
and OSDI files included. A finished folder is used again only while its deck and its key are
unchanged.

## Files

| folder | contents |
|---|---|
| bin/gomid | command line |
| lib/gomid/ | the Tcl package (spec, ngspice, filter, spiral, netlist, measure, config, flow) |
| specs/ | specifications, xband.tcl the default |
| cells/, models/ | the filter netlist and the spiral model, copies of the default specification's |
| benches/ | the filter bench, a copy of the default specification's, and its post script |
| layout/ | KLayout Python for the layout and the own extraction |
| signoff/ | phase_shifter.toml for the default specification, the locked limits copy, pending |
| tests/ | tcltest files and all.tcl, own inputs in tests/cases/, fault patches in tests/faults/ |
| doc/ | report.md and design_review.rst |

The limits file signoff/phase_shifter.limits.toml is a copy of the project's locked
specification, taken with `rsync -rl --exclude pending ../shared/lock/ .` from the project's
root. `signoff run` compares the copy with the lock.
