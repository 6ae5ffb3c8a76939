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
look at what it wrote.

| target | command | writes |
|---|---|---|
| size | `bin/gomid size -spec FILE` | build/design/sizing.tcl and build/design/quad_filter.json, and prints what it chose and why |
| netlist | `bin/gomid netlist -spec FILE` | cells/quad_filter.spice and models/spiral.lib (committed) |
| layout | `bin/gomid layout -spec FILE` | build/gds/quad_filter.gds (KLayout, layout/quad_filter.py) |
| extract | `bin/gomid extract -spec FILE` | build/extract/quad_filter.spice, the project's own extraction |
| signoff | `signoff run signoff/phase_shifter.toml` | build/signoff/phase_shifter/report.json and spec/table.md |

`make SPEC=specs/other.tcl` sizes another specification. The default is specs/xband.tcl. An
unknown, missing, mistyped or out-of-range key stops the tool with a message that names the key,
before anything is written.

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

## Tools

The flow needs tclsh 8.6 with tcllib, ngspice 45, KLayout with the kit's PCells, Magic (for the
own extraction), GNU make and patch, and the machine's `signoff` command. `signoff` is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF
OPEN means that all that failed is on the pending list, which is not a sign-off.

Set PDK_ROOT to the folder that holds ihp-sg13g2. The tool sets PDK=ihp-sg13g2 for every run,
because the machine's default kit is another one.

## Files

| folder | contents |
|---|---|
| bin/gomid | command line |
| lib/gomid/ | the Tcl package (spec, ngspice, filter, spiral, netlist, measure, flow) |
| specs/ | specifications, xband.tcl the default |
| cells/, models/ | the filter netlist and the spiral model, written by the tool and committed |
| benches/ | the filter bench and its post script for sign-off |
| layout/ | KLayout Python for the layout and the own extraction |
| signoff/ | phase_shifter.toml, the locked limits copy, pending |
| tests/ | tcltest files and all.tcl, own inputs in tests/cases/, fault patches in tests/faults/ |
| doc/ | report.md and design_review.rst |

The limits file signoff/phase_shifter.limits.toml is a copy of the project's locked
specification, taken with `rsync -rl --exclude pending ../shared/lock/ .` from the project's
root. `signoff run` compares the copy with the lock.
