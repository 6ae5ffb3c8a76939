# Flow steps and the command line

namespace eval gomid::flow {
    namespace export main size netlist layout extract folder path label

    variable start [pwd]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Folders under build/ that other tools own, so no specification may take their name
    variable reserved {signoff tests extracted runs}

    # Output folder of a specification's first sign-off run, after build/signoff/phase_shifter_NAME
    variable first_run .first

    # Trial layouts whose extracted wiring the sizing takes in
    variable passes 2

    # State that the compression bench drives: the one whose 1 dB point was least at every corner in the study
    # (state 19 repeats it with both signs turned). Each transient on the extracted modulator takes minutes, so
    # the next least, state 11, is left to the study.
    variable driven {3}

    variable usage "usage: gomid STEP ?-spec FILE? ?-j N? ?-netlist FILE?
Each step writes under build/NAME/, NAME the root name of the specification file.
steps:
  tables    write gm/ID tables of sg13_lv_nmos, gmid/CORNER.tsv (-per-length: one run a length, gmid_per_length/)
  size      size the filter over trial layouts in tune/, then the modulator from the tables, write design/
  netlist   write cells/, models/, benches/, design/control.txt and the sign-off configuration signoff/
  layout    draw gds/ (quad_filter, cap_bank, vector_modulator) with KLayout, and check the modulator's ring
  extract   write the own extractions extract/quad_filter.spice and vector_modulator.spice
  retune    size the output spiral again with the drawn output node, then netlist, layout and extract again
  banks     choose the bank table again with the extracted modulator's shift, and write the netlist step again
  filter    size the filter again over its trial layouts, keep the written modulator, and write the netlist step again
  study     run the one-time compression study of every state at three corners into study/
  budget    split the output node's capacitance and conductance into its parts, studies/node_budget.md
  headroom  check the headroom of cells/vector_modulator.spice, or of the netlist given by -netlist FILE, with the
            written sizing and control table at every state and drift point of the five process corners
  pending   write signoff/pending, the open items of the specification's own sign-off, from the report of its
            first run in build/signoff/phase_shifter_NAME.first/
  load      the filter's I/Q balance and the modulator's input conductance in every state, into studies/filter_load/
            (-cell FILE: another modulator netlist, -table FILE: another bank table, -corners LIST: of tt slow fast)
  neutralise  the load study with neutralising cmim on the pairs, schematic and extracted copies with their own
            bank tables, into studies/neutralise/ and studies/filter_load/ (-corners LIST, -scale X: of the pair's Cgd)
  dummy     the load study with a dummy tail on every path at code 0, both its sign cascodes on, and bank units chosen
            again at tt, into studies/dummy/ and studies/filter_load/ (-corners LIST, -code N: the dummy's code)"
}

proc gomid::flow::root {} {
    variable root
    return $root
}

# Build folders, one a specification

proc gomid::flow::name {specfile} {
    variable reserved
    set name [file rootname [file tail $specfile]]
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
        return -code error -errorcode {GOMID FLOW name} \
            "spec file name '[file tail $specfile]' cannot name a build folder (use letters, digits, '_', '.' and '-')"
    }
    if {$name in $reserved} {
        return -code error -errorcode {GOMID FLOW name} \
            "spec file name '[file tail $specfile]' would write into build/$name, which [join $reserved {, }] are kept for"
    }
    return $name
}

proc gomid::flow::folder {specfile} {
    return [file join build [name $specfile]]
}

proc gomid::flow::path {specfile args} {
    return [file join [folder $specfile] {*}$args]
}

# A specification as written into headers: relative to the root inside the project, its file name outside
proc gomid::flow::label {specfile} {
    set full [file normalize [file join [root] $specfile]]
    set prefix "[root]/"
    if {[string first $prefix $full] == 0} {
        return [string range $full [string length $prefix] end]
    }
    return [file tail $full]
}

# A specification path as given from the caller's folder, relative to the root where it lies inside
proc gomid::flow::relative {path} {
    variable start
    set full [file normalize [file join $start $path]]
    set prefix "[root]/"
    if {[string first $prefix $full] == 0} {
        return [string range $full [string length $prefix] end]
    }
    return $full
}

# Read the specification and size the filter, then draw and extract a trial of the sizing and size it again with
# what its wiring adds, a fixed number of passes; nothing but the trials is written until all succeed
proc gomid::flow::sizing {specfile} {
    name $specfile
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set spec [gomid::spec::read $specfile]
    set design [filter_sizing $specfile $spec]

    # The modulator behind the sized filter, from the gm/ID tables, which are made first where they are missing
    gomid::gmid::generate $spec [path $specfile gmid] [label $specfile]
    set tables {}
    foreach corner $gomid::gmid::corners {
        dict set tables $corner [gomid::gmid::read [path $specfile gmid $corner.tsv]]
    }
    set filternet [final $specfile $spec $design]
    set modulator [gomid::modulator::size $spec $design $tables [file join [root] [path $specfile tune modulator]] $filternet]
    dict set design modulator $modulator
    set mean [dict get $modulator input_farad mean]
    set load [dict get $spec filter_load]
    # the drawing only adds to the schematic's input, so a load below it is a mistake
    if {$load < 0.9 * $mean} {
        puts [format "warning: the filter is sized for filter_load %.1f fF, under the schematic modulator's mean input of %.1f fF a side" \
            [expr {$load * 1e15}] [expr {$mean * 1e15}]]
    }
    return [list $spec $design]
}

# The filter over its trial layouts
proc gomid::flow::filter_sizing {specfile spec} {
    variable passes
    set design [gomid::filter::size $spec]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set parasitics [trial $specfile $spec $design $pass]
        puts [format "trial %d: %.2f fF of wiring on each output and %.2f fF on each input, wiring R %.2f and %.2f ohm with R1 and R2, %.2f and %.2f ohm with C1 and C2" \
            $pass [expr {[dict get $parasitics node] * 1e15}] [expr {[dict get $parasitics input] * 1e15}] \
            {*}[lmap kind {r1 r2 c1 c2} {dict get $parasitics wire $kind}]]
        set design [gomid::filter::size $spec $parasitics]
    }
    return $design
}

# The filter sized again over its trial layouts, with the modulator of the written sizing kept as it is (its DAC
# codes and bank table included), then the netlist step. A change to the filter alone then costs minutes, not the
# modulator's characterisation.
proc gomid::flow::filter {specfile} {
    lassign [design $specfile] spec design
    set filter [filter_sizing $specfile $spec]
    dict set filter modulator [dict get $design modulator]
    puts [gomid::filter::describe $filter]
    write_design $specfile $filter
    netlist $specfile
}

# Draw and extract one sizing under tune/ and measure its parasitics
proc gomid::flow::trial {specfile spec design pass} {
    set folder [path $specfile tune pass$pass]
    file mkdir $folder
    set json [file join $folder quad_filter.json]
    set model [file join $folder spiral.inc]
    set gds [file join $folder quad_filter.gds]
    set netlist [file join $folder quad_filter.spice]
    lassign [dict get $spec spiral_q] q frequency qtemp
    gomid::netlist::write_file $json [gomid::netlist::sizing_json $design]
    gomid::netlist::write_file $model [gomid::spiral::model_text $q $frequency $qtemp [label $specfile]]
    draw $json $gds
    extract_to $gds $json $netlist
    return [gomid::filter::parasitics $spec $design $netlist [file join [root] $model]]
}

# Draw and extract the final filter sizing under tune/final, for the modulator's code choice
proc gomid::flow::final {specfile spec design} {
    set folder [path $specfile tune final]
    file mkdir $folder
    set json [file join $folder quad_filter.json]
    set gds [file join $folder quad_filter.gds]
    set netlist [file join $folder quad_filter.spice]
    gomid::netlist::write_file $json [gomid::netlist::sizing_json $design]
    draw $json $gds
    extract_to $gds $json $netlist
    return [file join [root] $netlist]
}

proc gomid::flow::write_design {specfile design} {
    set source [label $specfile]
    gomid::netlist::write_file [path $specfile design sizing.tcl] \
        "# Filter and modulator sizing, written by gomid size from $source. Do not edit.\n[list set sizing $design]\n"
    gomid::netlist::write_file [path $specfile design quad_filter.json] [gomid::netlist::sizing_json $design]
}

proc gomid::flow::size {specfile} {
    lassign [sizing $specfile] spec design
    puts [gomid::filter::describe $design]
    puts [gomid::modulator::describe [dict get $design modulator]]
    write_design $specfile $design
    puts [join [prediction_misses $specfile $spec $design] \n]
    puts "wrote [path $specfile design]"
    return [list $spec $design]
}

# Figures of a sizing that rows of the limits judge, a dict of corner to bench.figure to value: the modulator's
# from its path gains behind the extracted filter, the filter's from its model loaded by filter_load
proc gomid::flow::predictions {design} {
    set figures {}
    dict for {corner values} [dict get $design modulator predicted] {
        foreach key {rms_phase_error_deg rms_gain_error_db mean_gain_10ghz_db supply_current_ma} {
            dict set figures $corner states.$key [dict get $values $key]
        }
    }
    dict for {corner values} [dict get $design predicted] {
        dict set figures $corner filter.iq_phase_error_deg [dict get $values phase_error]
        dict set figures $corner filter.iq_amplitude_error_db [dict get $values amplitude_error]
    }
    return $figures
}

# Each row of the specification's generated limits that a predicted figure misses, with its margin
proc gomid::flow::prediction_misses {specfile spec design} {
    set locked [gomid::config::read_locked [file join [root] signoff phase_shifter.limits.toml]]
    set rows [gomid::config::rows [lindex $locked 0] [gomid::config::limits $locked $spec [label $specfile]]]
    set misses [gomid::config::misses $rows [predictions $design]]
    if {![llength $misses]} {
        return [list "predicted against the limits: every predicted figure meets its row"]
    }
    return [concat [list "predicted against the limits, the rows missed:"] [lmap miss $misses {string cat "  " $miss}]]
}

# The list of open items of a specification's own sign-off, from the report of its first run (made without a
# list) and the committed list's rows of the plan
proc gomid::flow::pending {specfile} {
    variable first_run
    set name [name $specfile]
    set source [label $specfile]
    set where [file join build signoff phase_shifter_$name$first_run report.json]
    set report [gomid::pending::read_report $where]
    if {[dict get $report name] ne "phase_shifter_$name"} {
        return -code error -errorcode {GOMID PENDING name} \
            "$where is the report of [dict get $report name], not of phase_shifter_$name"
    }
    set committed [gomid::pending::read_list [file join signoff pending]]
    lassign [gomid::pending::entries $report $committed $source $where] rows left measured
    set file [path $specfile signoff pending]
    gomid::netlist::write_file $file [gomid::pending::text $rows $left $source $where]
    puts "wrote $file: [expr {[llength $rows] / 2}] rows, $measured of them measured misses of this design"
    foreach item $left {
        puts "left failing, with no row: $item"
    }
}

# The written sizing. It is read as written even where the specification or the tool's sources are newer, so that
# a netlist, layout or extraction can be made again from one sizing; the size step makes a new one.
proc gomid::flow::design {specfile} {
    name $specfile
    set spec [gomid::spec::read $specfile]
    set file [path $specfile design sizing.tcl]
    if {![file exists $file]} {
        return -code error -errorcode {GOMID FLOW sizing} "$file is missing, run gomid size first"
    }
    foreach source [concat [list $specfile] [glob -nocomplain lib/gomid/*.tcl]] {
        if {[file mtime $source] > [file mtime $file]} {
            puts "note: $source is newer than $file, which is used as written"
            break
        }
    }
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set sizing [interp create -safe]
    try {
        set channel [open $file]
        set text [read $channel]
        close $channel
        interp eval $sizing $text
        set design [interp eval $sizing {set sizing}]
    } on error message {
        return -code error -errorcode {GOMID FLOW sizing} "cannot read $file: $message"
    } finally {
        interp delete $sizing
    }
    return [list $spec $design]
}

# Netlists, bench and sign-off files, all made before the first is written
proc gomid::flow::netlist {specfile} {
    lassign [design $specfile] spec design
    set source [label $specfile]
    set name [name $specfile]
    lassign [dict get $spec spiral_q] q frequency qtemp
    set locked [gomid::config::read_locked [file join signoff phase_shifter.limits.toml]]
    set modulator [dict get $design modulator]
    set control [dict get $modulator control]
    set bench [gomid::modulator::bench_design $modulator]
    variable driven
    set files [list \
        [path $specfile cells quad_filter.spice] [gomid::netlist::quad_filter $design $source] \
        [path $specfile models spiral.inc] [gomid::spiral::model_text $q $frequency $qtemp $source] \
        [path $specfile benches filter.sp] [gomid::bench::filter $spec $bench $control [dict get $modulator bank worst_code] $source] \
        [path $specfile cells vector_modulator.spice] [gomid::modulator::netlist $modulator $source] \
        [path $specfile cells cap_bank.spice] [gomid::banks::netlist [dict get $modulator bank] $source] \
        [path $specfile design vector_modulator.json] [gomid::modulator::description $modulator] \
        [path $specfile design control.txt] [gomid::modulator::control_text $control $source] \
        [path $specfile design bank_table.txt] [gomid::banks::table_text [gomid::modulator::bank_table $modulator] [dict get $modulator bank unit_farad] $source] \
        [path $specfile benches banks.sp] [gomid::bench::banks $spec $bench $control $source] \
        [path $specfile benches states.sp] [gomid::bench::states $spec $bench $control $source] \
        [path $specfile benches compression.sp] [gomid::bench::compression $spec $bench $control $driven $source] \
        [path $specfile signoff phase_shifter_$name.limits.toml] [gomid::config::limits $locked $spec $source] \
        [path $specfile signoff phase_shifter_$name.toml] [gomid::config::configuration $spec $name $source]]

    write_design $specfile $design
    foreach {file text} $files {
        gomid::netlist::write_file $file $text
        puts "wrote $file"
    }
}

# Run a tool, its output to the terminal; a non-zero exit is an error naming the step
proc gomid::flow::tool {step args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        return -code error -errorcode {GOMID TOOL missing} "$step: [lindex $args 0] is not installed"
    }
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        return -code error -errorcode {GOMID TOOL failed} "$step failed: $message"
    }
}

proc gomid::flow::kit_environment {} {
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error -errorcode {GOMID TOOL pdk} "PDK_ROOT is not set"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}

# Draw a sizing with KLayout
proc gomid::flow::draw {json gds} {
    kit_environment
    file mkdir [file dirname $gds]
    file delete $gds
    tool layout klayout -zz -r layout/quad_filter.py -rd params=$json -rd out=$gds
    if {![file exists $gds]} {
        return -code error -errorcode {GOMID TOOL failed} "layout: KLayout left no $gds"
    }
}

# Extract a drawing with the own extraction
proc gomid::flow::extract_to {gds json netlist} {
    kit_environment
    if {![file exists $gds]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: $gds is missing, run gomid layout first"
    }
    file mkdir [file dirname $netlist]
    file delete $netlist
    tool extract [python] layout/extract.py $gds $json $netlist
    if {![file exists $netlist]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: no $netlist was written"
    }
}

proc gomid::flow::layout {specfile} {
    design $specfile
    set gds [path $specfile gds quad_filter.gds]
    draw [path $specfile design quad_filter.json] $gds
    puts "wrote $gds"

    # The bank and the modulator from their netlists, then the modulator's substrate ring
    set cells [path $specfile cells]
    foreach cell {cap_bank vector_modulator} {
        set netlist [file join $cells $cell.spice]
        if {![file exists $netlist]} {
            return -code error -errorcode {GOMID TOOL failed} "layout: $netlist is missing, run gomid netlist first"
        }
    }
    draw_cell cap_bank [path $specfile gds cap_bank.gds] netlist=[file join $cells cap_bank.spice]
    draw_cell vector_modulator [path $specfile gds vector_modulator.gds] netlist=[file join $cells vector_modulator.spice] \
        bank=[file join $cells cap_bank.spice]
    tool ring [python] layout/ring_check.py [path $specfile gds vector_modulator.gds] vector_modulator
}

# Draw one cell with its own script, from the given script variables
proc gomid::flow::draw_cell {cell gds args} {
    kit_environment
    file mkdir [file dirname $gds]
    file delete $gds
    set variables {}
    foreach setting $args {
        lappend variables -rd $setting
    }
    tool layout klayout -zz -r layout/$cell.py {*}$variables -rd out=$gds
    if {![file exists $gds]} {
        return -code error -errorcode {GOMID TOOL failed} "layout: KLayout left no $gds"
    }
    puts "wrote $gds"
}

proc gomid::flow::python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc gomid::flow::extract {specfile} {
    foreach cell {quad_filter vector_modulator} {
        set netlist [path $specfile extract $cell.spice]
        extract_to [path $specfile gds $cell.gds] [path $specfile design $cell.json] $netlist
        puts "wrote $netlist"
    }
}

# The output spiral again with the drawn output node: ngspice gives the output admittance of the schematic and of
# the extracted modulator at the nominal point, and their difference is the wiring's. Where it moves the node by
# more than 2 %, the spiral and its rppd are sized again for the node with its wiring, and the netlist, layout
# and extraction are made again. One pass.
proc gomid::flow::retune {specfile} {
    lassign [design $specfile] spec design
    set modulator [dict get $design modulator]
    set extracted [path $specfile extract vector_modulator.spice]
    set folder [file join [root] [path $specfile tune modulator]]
    set schematic [file join $folder vector_modulator.spice]
    set modelfile [file join $folder spiral.inc]
    foreach file [list $extracted $schematic $modelfile] {
        if {![file exists $file]} {
            return -code error -errorcode {GOMID TOOL failed} "retune: $file is missing, run gomid size and gomid extract first"
        }
    }
    set drawn [file join $folder extracted.spice]
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    gomid::netlist::write_file $drawn "$text[gomid::banks::netlist [dict get $modulator bank] [label $specfile]]"

    set centre [dict get $design centre]
    set point [lindex [lsearch -all -inline -index 1 [lmap point [gomid::modulator::points $spec] {list [dict get $point temperature] [dict get $point corner] $point}] tt] 1 2]
    set jobs {}
    foreach {name cellfile} [list schematic $schematic drawn $drawn] {
        lappend jobs [dict create name retune/node_$name measures {out_farad out_siemens} \
            deck [gomid::modulator::node_deck $spec $modulator $point $cellfile $modelfile [gomid::netlist::number $centre]]]
    }
    set results [gomid::ngspice::run $jobs]
    set wiring [expr {[dict get $results retune/node_drawn measures out_farad] - [dict get $results retune/node_schematic measures out_farad]}]
    set conductance [expr {[dict get $results retune/node_drawn measures out_siemens] - [dict get $results retune/node_schematic measures out_siemens]}]
    # a load sized again already holds the wiring it was sized for
    set load [dict get $modulator load]
    set node [expr {[dict get $load node_farad] - ([dict exists $load wiring_farad] ? [dict get $load wiring_farad] : 0.0)}]
    set siemens [expr {[dict get $load node_siemens] - ([dict exists $load wiring_siemens] ? [dict get $load wiring_siemens] : 0.0)}]
    puts [format "retune: the drawn output node holds %.1f fF and %.3f mS a side more than the schematic's %.1f fF" \
        [expr {$wiring * 1e15}] [expr {$conductance * 1e3}] [expr {$node * 1e15}]]
    if {abs($wiring) <= 0.02 * $node} {
        return
    }
    set tuned [gomid::modulator::load_for $spec [expr {$node + $wiring}] [expr {$siemens + $conductance}] $centre]
    dict set tuned wiring_farad $wiring
    dict set tuned wiring_siemens $conductance
    dict set modulator load $tuned
    dict set design modulator $modulator
    set coil [dict get $tuned spiral]
    puts [format "retune: output spiral %.3f nH (d %.2f um), rppd %s a side" [expr {[dict get $coil inductance] * 1e9}] \
        [dict get $coil d] [expr {[dict exists $tuned ohm] ? [format "%.1f ohm" [dict get $tuned ohm]] : "none"}]]
    write_design $specfile $design
    netlist $specfile
    layout $specfile
    extract $specfile
}

# The bank table chosen again for a drawn cell: the schematic study of every state without banks at every point,
# moved by the shift of each state's C_I - C_Q that the drawn cell shows at tt and the nominal temperature, then
# checked on the drawn cell at that point. prefix leads the names of the runs.
proc gomid::flow::choose_banks {spec modulator schematic drawn modelfile prefix} {
    set nominal [lindex [dict get $spec temperature] 1]
    set control [dict get $modulator control]
    set plain [lmap state $control {dict merge $state {bank_i 0 bank_q 0}}]
    set study [gomid::banks::study $spec $modulator $schematic $modelfile $plain ${prefix}plain]
    set layout [lindex [gomid::banks::study $spec $modulator $drawn $modelfile $plain ${prefix}drawn {tt typ} [list $nominal]] 0]
    set reference [lsearch -inline -not -exact [lmap point $study {expr {[dict get $point process] eq "tt" && [dict get $point temperature] == $nominal ? $point : "-"}}] -]
    set shifts [lmap ci [dict get $layout ci] cq [dict get $layout cq] si [dict get $reference ci] sq [dict get $reference cq] {
        expr {($ci - $cq) - ($si - $sq)}
    }]
    set stepScale [expr {[dict get $layout step] / [dict get $reference step]}]
    set unitScale [expr {[dict get $layout unit] / [dict get $reference unit]}]
    set moved [gomid::banks::shifted $study $shifts $stepScale $unitScale]
    set chosen [gomid::banks::choose $moved]
    set control [lmap state $control entry [dict get $chosen table] {
        dict merge $state [dict create bank_i [lindex $entry 0] bank_q [lindex $entry 1]]
    }]
    set checked [gomid::banks::study $spec $modulator $drawn $modelfile $control ${prefix}checked {tt typ} [list $nominal]]
    set worst [gomid::banks::residue [gomid::banks::applied $moved [dict get $chosen table]]]
    set found [gomid::banks::residue $checked]
    return [dict create control $control study $study chosen $chosen checked $checked worst $worst found $found shifts $shifts]
}

# Bank table again after extraction: the layout moves each state's C_I - C_Q, which the extracted modulator shows
# at tt and the nominal temperature. That shift is added to the schematic study at every point, the table is
# chosen again, checked on the extracted cell, and the sizing, table and benches are written again.
proc gomid::flow::banks {specfile} {
    lassign [design $specfile] spec design
    set modulator [dict get $design modulator]
    set extracted [path $specfile extract vector_modulator.spice]
    if {![file exists $extracted]} {
        return -code error -errorcode {GOMID TOOL failed} "banks: $extracted is missing, run gomid extract first"
    }
    set folder [file join [root] [path $specfile tune modulator]]
    set schematic [file join $folder vector_modulator.spice]
    set modelfile [file join $folder spiral.inc]
    if {![file exists $schematic] || ![file exists $modelfile]} {
        return -code error -errorcode {GOMID TOOL failed} "banks: the sizing's cell file or spiral model under $folder is missing, run gomid size first"
    }
    set drawn [file join $folder extracted.spice]
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    gomid::netlist::write_file $drawn "$text[gomid::banks::netlist [dict get $modulator bank] [label $specfile]]"

    set choice [choose_banks $spec $modulator $schematic $drawn $modelfile ""]
    foreach key {control worst found checked shifts} {
        set $key [dict get $choice $key]
    }
    dict set modulator control $control
    dict set modulator bank worst_code [dict get $worst code]
    dict set modulator bank layout [dict create shifts $shifts predicted [dict get $worst worst] predicted_code [dict get $worst code] \
        residue [dict get $found worst] code [dict get $found code] unit_farad [dict get [lindex $checked 0] unit] \
        largest_shift [tcl::mathfunc::max {*}[lmap shift $shifts {expr {abs($shift)}}]]]
    dict set design modulator $modulator
    set nominal [lindex [dict get $spec temperature] 1]
    puts [format "banks: the layout moves C_I - C_Q by up to %.1f fF a state at tt; with the new table the extracted cell holds %.2f units (state %d) at tt, %g C, and the schematic study moved by the layout %.2f units (state %d) over every point" \
        [expr {[dict get $modulator bank layout largest_shift] * 1e15}] [dict get $found worst] [dict get $found code] $nominal \
        [dict get $worst worst] [dict get $worst code]]
    write_design $specfile $design
    netlist $specfile
}

# Output node budget at tt, the nominal temperature and supply, full code on the I path: the node's admittance on the
# schematic and on the own extraction, split into its parts, against a direct measurement; then the own extraction's
# capacitance on the node against Magic's in signoff extract of the same layout without its spiral
proc gomid::flow::budget {specfile} {
    lassign [design $specfile] spec design
    set modulator [dict get $design modulator]
    set name [name $specfile]
    set cell vector_modulator
    set inputs [dict create schematic [path $specfile cells $cell.spice] extraction [path $specfile extract $cell.spice]]
    set bank [path $specfile cells cap_bank.spice]
    set modelfile [file join [root] [path $specfile models spiral.inc]]
    foreach file [list {*}[dict values $inputs] $bank $modelfile [path $specfile gds $cell.gds] [path $specfile design $cell.json]] {
        if {![file exists $file]} {
            return -code error -errorcode {GOMID TOOL failed} "budget: $file is missing, run make extract first"
        }
    }
    set folder [path $specfile studies node_budget]
    set banks [Read $bank]
    set point [lindex [lsearch -all -inline -index 1 [lmap point [gomid::modulator::points $spec] {list [dict get $point temperature] [dict get $point corner] $point}] tt] 1 2]

    set netlists [dict map {label input} $inputs {Read $input}]
    set budgets [gomid::budget::measure $spec $modulator $point $netlists $cell $banks [file join [root] $folder] $modelfile]

    # Magic's capacitance on the node in signoff extract, of the layout that the own extraction gives Magic
    set magic [file join $folder magic]
    set cut [file join $magic $cell.gds]
    kit_environment
    tool budget [python] layout/extract.py [path $specfile gds $cell.gds] [path $specfile design $cell.json] --cut $cut
    set schematic [file join $magic $cell.spice]
    gomid::netlist::write_file $schematic [join [lsearch -all -inline -not -regexp [split [Read [dict get $inputs schematic]] \n] {^X\S+ .* inductor3 }] \n]
    set config [file join $magic $cell.toml]
    gomid::netlist::write_file $config [join [list \
        "# Magic's extraction of $cell without its spiral, written by gomid budget from [label $specfile]. Do not edit." \
        "include = \"[path $specfile signoff phase_shifter_$name.limits.toml]\"" "" \
        {[library]} "cells = \[\"cap_bank\", \"$cell\"\]" "layout = \"[path $specfile gds {{cell}.gds}]\"" \
        "schematic = \"[path $specfile cells {{cell}.spice}]\"" "" \
        {[[cell]]} "name = \"$cell\"" "layout = \"$cut\"" "schematic = \"$schematic\"" "parasitics = \"c\"" "" \
        {[spice]} "include = \[\"[path $specfile models spiral.inc]\"\]" ""] \n]
    set written [file join build extracted $cell.spice]
    file delete $written
    tool budget signoff extract $config $cell
    if {![file exists $written]} {
        return -code error -errorcode {GOMID TOOL failed} "budget: signoff extract wrote no $written"
    }
    set theirs [file join $magic ${cell}_magic.spice]
    file copy -force $written $theirs
    set ownText [dict get [gomid::budget::unloaded [Read [dict get $inputs extraction]] $cell] text]
    set theirText [Read $theirs]
    set own [gomid::budget::magic_total $ownText $cell]
    set total [gomid::budget::magic_total $theirText $cell]
    set compared [gomid::budget::compare $own $total]
    set magic [dict create file $theirs compared $compared own [gomid::budget::by_net $ownText $cell] \
        theirs [gomid::budget::by_net $theirText $cell] \
        own_junctions [gomid::budget::junctions $ownText $cell] their_junctions [gomid::budget::junctions $theirText $cell]]
    dict set magic ports [gomid::modulator::pins [dict get $modulator dac bits] [gomid::modulator::banked $modulator]]

    set report [path $specfile studies node_budget.md]
    gomid::netlist::write_file $report [gomid::budget::report $budgets $modulator $point $magic [label $specfile] [Commit]]
    puts [gomid::budget::table $budgets]
    puts [format "budget: %.1f fF on %s in the own extraction, %.1f fF in Magic's (signoff extract), %+.1f %%" \
        [expr {$own * 1e15}] $gomid::budget::node [expr {$total * 1e15}] [expr {[dict get $compared difference] * 100}]]
    puts "wrote $report"
    if {![dict get $compared within]} {
        return -code error -errorcode {GOMID BUDGET compare} [format "budget: the own extraction's %.1f fF on %s is more than %g %% from Magic's %.1f fF" \
            [expr {$own * 1e15}] $gomid::budget::node [expr {$gomid::budget::magic_limit * 100}] [expr {$total * 1e15}]]
    }
}

proc gomid::flow::Read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The commit that a study ran on, marked where the worktree holds changes
proc gomid::flow::Commit {} {
    if {[catch {exec git -C [root] rev-parse --short HEAD} commit]} {
        return "no git commit"
    }
    if {![catch {exec git -C [root] status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The sizing's headroom check on a modulator netlist, the built cell where none is given: every state of the
# written control table at the drift points of the five process corners, under the sizing's own bias
proc gomid::flow::check_headroom {specfile {netlist ""}} {
    lassign [design $specfile] spec design
    if {$netlist eq ""} {
        set netlist [file join [root] [path $specfile cells vector_modulator.spice]]
    }
    if {![file isfile $netlist]} {
        return -code error -errorcode {GOMID FLOW headroom} "headroom: $netlist is missing"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set modulator [dict get $design modulator]
    set cell [gomid::modulator::cell_text $modulator $text [file tail $netlist]]

    # One folder a netlist name, so that the runs of several netlists stand side by side
    set tag [regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $netlist]] _]
    set folder [file join [root] [path $specfile headroom $tag]]
    set cellfile [file join $folder vector_modulator.spice]
    set modelfile [file join $folder spiral.inc]
    lassign [dict get $spec spiral_q] q frequency qtemp
    gomid::netlist::write_file $cellfile $cell
    gomid::netlist::write_file $modelfile [gomid::spiral::model_text $q $frequency $qtemp [label $specfile]]
    return [gomid::modulator::headroom $spec $modulator $cellfile $modelfile [dict get $modulator control] headroom/$tag]
}

# The figures of a headroom check, one line each
proc gomid::flow::headroom_text {room} {
    set lines {}
    lappend lines [format "least VDS - VDSAT %.1f mV (at least %.0f mV): %s" [expr {[dict get $room least] * 1e3}] \
        [expr {$gomid::modulator::margin * 1e3}] [Where [dict get $room where]]]
    if {[dict get $room drop_where] eq ""} {
        lappend lines "greatest switch drop: no switch is on"
    } else {
        lappend lines [format "greatest switch drop %.1f mV (at most %.0f mV): %s" [expr {[dict get $room drop] * 1e3}] \
            [expr {$gomid::modulator::switch_drop * 1e3}] [Where [dict get $room drop_where]]]
    }
    lappend lines [format "least tail %.0f mV (at least %.0f mV)" [expr {[dict get $room tail] * 1e3}] \
        [expr {$gomid::modulator::tail_floor * 1e3}]]
    return [join $lines \n]
}

proc gomid::flow::Where {where} {
    lassign $where corner device temperature supply state
    return "$device at $corner, $temperature C, $supply V, state $state"
}

proc gomid::flow::headroom {specfile {netlist ""}} {
    set room [check_headroom $specfile $netlist]
    puts [headroom_text $room]
    set failures [dict get $room failures]
    if {[llength $failures]} {
        return -code error -errorcode {GOMID FLOW headroom} \
            "headroom check failed in [llength $failures] cases, among them:\n  [join [lrange $failures 0 9] "\n  "]"
    }
    puts "headroom check passed"
}

# gm/ID tables of sg13_lv_nmos, one file a corner
proc gomid::flow::tables {specfile args} {
    name $specfile
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set spec [gomid::spec::read $specfile]
    set perLength [expr {"-per-length" in $args}]
    set folder [path $specfile [expr {$perLength ? "gmid_per_length" : "gmid"}]]
    gomid::gmid::generate $spec $folder [label $specfile] -per-length $perLength
}

# A bench deck made runnable outside the sign-off: the kit's corner sections, the temperature and the supply of
# one corner, the spiral model and the cells, by default the built ones with the extracted filter
proc gomid::flow::with_models {specfile spec corner deck {cells ""}} {
    if {$cells eq ""} {
        set cells [list [path $specfile extract quad_filter.spice] [path $specfile cells vector_modulator.spice] \
            [path $specfile cells cap_bank.spice]]
    }
    lassign [corner_point $spec $corner] process section vdd temperature
    set lines [split $deck \n]
    set head [list [lindex $lines 0] \
        ".lib [gomid::spec::corner_lib $spec mos] mos_$process" \
        ".lib [gomid::spec::corner_lib $spec res] res_$section" \
        ".lib [gomid::spec::corner_lib $spec cap] cap_$section" \
        ".temp $temperature" \
        ".include [file join [root] [path $specfile models spiral.inc]]"]
    foreach cell $cells {
        lappend head ".include [file join [root] $cell]"
    }
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^\.param vdd = \S+$} $body ".param vdd = $vdd" body]} {
        return -code error -errorcode {GOMID FLOW deck} "the deck has no '.param vdd' line to set for $corner"
    }
    return "[join $head \n]\n$body"
}

# Process, rppd and cmim section, supply and temperature of a locked corner
proc gomid::flow::corner_point {spec corner} {
    lassign [dict get $spec supply] low nominal high
    lassign [dict get $spec temperature] cold room hot
    set settings [dict create tt [list tt typ $nominal $room] slow [list ss wcs $low $hot] fast [list ff bcs $high $cold]]
    if {![dict exists $settings $corner]} {
        return -code error -errorcode {GOMID FLOW corner} "corner '$corner' is not one of [join [dict keys $settings] {, }]"
    }
    return [dict get $settings $corner]
}

# A bench's post script run on the tables in a run folder, as the sign-off runs it; returns what it prints
proc gomid::flow::post {folder script args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join [root] benches $script] {*}$args]
    } finally {
        if {$saved eq ""} {
            unset ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
}

# One-time compression study: every state at the three corners, on the schematic modulator behind the extracted
# filter, with the study's longer list of steps. Prints the states whose 1 dB point is least at each corner.
proc gomid::flow::study {specfile} {
    lassign [design $specfile] spec design
    set source [label $specfile]
    set modulator [dict get $design modulator]
    set count [llength [dict get $modulator control]]
    set states {}
    for {set state 0} {$state < $count} {incr state} {
        lappend states $state
    }
    foreach needed [list [path $specfile extract quad_filter.spice] [path $specfile cells vector_modulator.spice]] {
        if {![file exists $needed]} {
            return -code error -errorcode {GOMID FLOW study} "study: $needed is missing, run gomid netlist and gomid extract first"
        }
    }
    set deck [gomid::bench::compression_study $spec [gomid::modulator::bench_design $modulator] \
        [dict get $modulator control] $states $source]
    set jobs {}
    foreach corner {tt slow fast} {
        lappend jobs [dict create name study/compression_$corner deck [with_models $specfile $spec $corner $deck]]
    }
    set results [gomid::ngspice::run $jobs]
    lassign [dict get $spec band] low high
    set tone [gomid::netlist::number [expr {($low + $high) / 2.0}]]
    set port [gomid::netlist::number [dict get $spec port_impedance]]
    foreach corner {tt slow fast} {
        set folder [dict get $results study/compression_$corner folder]
        set output [post $folder compression_post.tcl $tone $port {*}$states]
        set file [path $specfile study compression_$corner.txt]
        gomid::netlist::write_file $file "# Compression study at $corner, written by gomid study from $source.\n$output\n"
        set points {}
        foreach line [split $output \n] {
            if {[regexp {^state(\d+)_input_p1db_dbm = (\S+)} $line -> state value]} {
                lappend points [list [scan $state %d] $value]
            }
        }
        if {[llength $points] != $count} {
            return -code error -errorcode {GOMID FLOW study} "study: $folder gave [llength $points] states, not $count"
        }
        set sorted [lsort -real -index 1 $points]
        puts "$corner: least 1 dB points [join [lmap point [lrange $sorted 0 5] {format "state %d %.2f dBm" {*}$point}] {, }]; greatest [format "state %d %.2f dBm" {*}[lindex $sorted end]]"
        puts "wrote $file"
    }
}

# The filter's load over the states: the filter bench with the modulator in each state as its load, for the I/Q
# balance, and the banks bench for each path's input conductance and capacitance at the band's middle. The
# modulator is the extracted one unless -cell names another netlist, with the DAC codes of design/control.txt and
# the bank units of design/bank_table.txt or of -table. Writes one table a corner into studies/filter_load/.
proc gomid::flow::load {specfile {options {}}} {
    lassign [design $specfile] spec design
    set source [label $specfile]
    set modulator [dict get $design modulator]
    set options [dict merge [dict create -cell "" -table "" -corners tt] $options]
    set cell [dict get $options -cell]
    set label extracted
    if {$cell eq ""} {
        set cell [path $specfile extract vector_modulator.spice]
    } else {
        set label [file rootname [file tail $cell]]
    }
    set table [dict get $options -table]
    if {$table eq ""} {
        set table [path $specfile design bank_table.txt]
    }
    set corners [dict get $options -corners]
    if {[llength $corners] == 0} {
        return -code error -errorcode {GOMID FLOW load} "load: no corner to run"
    }
    foreach corner $corners {
        corner_point $spec $corner
    }
    set control [path $specfile design control.txt]
    set cells [list [path $specfile extract quad_filter.spice] $cell [path $specfile cells cap_bank.spice]]
    foreach needed [list {*}$cells $control $table [path $specfile models spiral.inc]] {
        if {![file exists $needed]} {
            return -code error -errorcode {GOMID FLOW load} "load: $needed is missing, run gomid netlist and gomid extract first"
        }
    }

    set count [expr {1 << [dict get $spec bits]}]
    set controls [gomid::load::controls $control $table $count [dict get $modulator dac bits]]
    set command [list gomid load -spec $source]
    foreach {option value} $options {
        if {$value ne "" && !($option eq "-corners" && $value eq "tt")} {
            lappend command $option $value
        }
    }
    run_load $specfile $spec $modulator $controls $cell $label $corners $command "control $control, bank table $table"
}

# The load study's runs and tables for one modulator netlist and control table; inputs names where the controls
# came from, for the header
proc gomid::flow::run_load {specfile spec modulator controls cell label corners command inputs} {
    set source [label $specfile]
    set cells [list [path $specfile extract quad_filter.spice] $cell [path $specfile cells cap_bank.spice]]

    # The three benches at each corner
    set bench [gomid::modulator::bench_design $modulator]
    set decks [dict create filter [gomid::bench::filter_states $spec $bench $controls $source] \
        banks [gomid::bench::banks $spec $bench $controls $source] \
        states [gomid::bench::states $spec $bench $controls $source]]
    set jobs {}
    foreach corner $corners {
        foreach kind {filter banks states} {
            lappend jobs [dict create name studies/load_$label/${kind}_$corner \
                deck [with_models $specfile $spec $corner [dict get $decks $kind] $cells]]
        }
    }
    set results [gomid::ngspice::run $jobs]

    # One table a corner
    lassign [dict get $spec band] low high
    foreach corner $corners {
        set filterRun [dict get $results studies/load_$label/filter_$corner folder]
        set banksRun [dict get $results studies/load_$label/banks_$corner folder]
        set statesRun [dict get $results studies/load_$label/states_$corner folder]
        set rows [gomid::load::rows [file join $filterRun filter_states.txt] [file join $banksRun banks_ac.txt] $low $high]
        set figures [gomid::load::figures [post $statesRun states_post.tcl $low $high [dict get $spec port_impedance]] $gomid::load::states_figures]
        set figures [dict merge $figures [gomid::load::figures [post $banksRun banks_post.tcl] cap_difference_units]]
        lassign [corner_point $spec $corner] process section vdd temperature
        set header [list \
            "Filter balance and modulator input over the states, written by $command." \
            "Corner $corner: $process, rppd and cmim $section, $vdd V, $temperature C. Modulator $cell, $inputs." \
            "Phase and amplitude: worst |arg(VQ/VI) - 90 deg| and |20 log|VQ/VI|| from [format %g $low] to [format %g $high] Hz, the filter bench in each state ([file tail $filterRun])." \
            "G and C: Re(Y) and Im(Y)/omega of each gate at [format %g [expr {($low + $high) / 2.0}]] Hz, the mean of p and n, the banks bench ([file tail $banksRun])." \
            "States bench ([file tail $statesRun]) and banks bench: [join [lmap {name value} $figures {format "%s %.4g" $name $value}] {, }]."]
        set file [path $specfile studies filter_load ${label}_$corner.txt]
        gomid::netlist::write_file $file [gomid::load::table_text $rows $controls $header]
        set phase [gomid::load::worst $rows phase_deg]
        set amplitude [gomid::load::worst $rows amplitude_db]
        set spread [gomid::load::spread $rows]
        puts [format "%s %s: phase error worst %.2f deg (state %d), amplitude %.3f dB (state %d); |G_I - G_Q| up to %.3f mS (state %d), |C_I - C_Q| up to %.1f fF (state %d)" \
            $label $corner [dict get $phase phase_deg] [dict get $phase state] [dict get $amplitude amplitude_db] [dict get $amplitude state] \
            [expr {[dict get $spread conductance value] * 1e3}] [dict get $spread conductance state] \
            [expr {[dict get $spread capacitance value] * 1e15}] [dict get $spread capacitance state]]
        puts "$label $corner: states and banks benches [join [lmap {name value} $figures {format "%s %.4g" $name $value}] {, }]"
        puts "wrote $file"
    }
}

# A bank table of a study, in the view's form under its own first line
proc gomid::flow::study_table {table unit source step} {
    set lines [lrange [split [gomid::banks::table_text $table $unit $source] \n] 1 end]
    return [join [list "# Bank table of a study, written by gomid $step from $source. Not a view." {*}$lines] \n]
}

# Neutralisers on the pairs, as a study that changes no view: the sizing with a cmim from each pair gate to the
# other side's drain, its schematic, and a copy of the extracted cell with the same capacitors between the drawn
# nets. Each bank table is chosen again, as the size step chooses it for the schematic and the banks step for the
# drawn cell, and the load study runs on both, and on the schematic without neutralisers for comparison. Writes
# into studies/neutralise/ and studies/filter_load/.
proc gomid::flow::neutralise {specfile {options {}}} {
    lassign [design $specfile] spec design
    set source [label $specfile]
    set modulator [dict get $design modulator]
    set options [dict merge [dict create -corners tt -scale 1] $options]
    set scale [dict get $options -scale]
    if {![string is double -strict $scale] || $scale <= 0} {
        return -code error -errorcode {GOMID FLOW neutralise} "neutralise: scale '$scale' is not a positive number"
    }
    foreach corner [dict get $options -corners] {
        corner_point $spec $corner
    }
    set suffix [expr {$scale == 1 ? "" : "_x$scale"}]
    set folder [path $specfile tune modulator]
    set sizingCells [file join [root] $folder vector_modulator.spice]
    set modelfile [file join [root] $folder spiral.inc]
    set extracted [path $specfile extract vector_modulator.spice]
    foreach needed [list $sizingCells $modelfile $extracted] {
        if {![file exists $needed]} {
            return -code error -errorcode {GOMID FLOW neutralise} "neutralise: $needed is missing, run gomid size and gomid extract first"
        }
    }

    # Neutralisers of the pair's Cgd at the nominal point
    set nominal [lindex [dict get $spec temperature] 1]
    foreach candidate [gomid::modulator::points $spec] {
        if {[dict get $candidate corner] eq "tt" && [dict get $candidate temperature] == $nominal} {
            set point $candidate
        }
    }
    set neutraliser [gomid::modulator::neutraliser $spec $modulator $point $sizingCells $modelfile neutralise/pair_cgd $scale]
    puts [format "neutralise: pair Cgd %.2f fF at tt, %g C and full code; x%g, cmim %.3f x %.3f um, %.2f fF" \
        [expr {[dict get $neutraliser cgd] * 1e15}] $nominal $scale [dict get $neutraliser w] [dict get $neutraliser l] \
        [expr {[dict get $neutraliser farad] * 1e15}]]
    set neutralised [dict merge $modulator [dict create neutraliser $neutraliser]]

    # The schematic, and the extracted cell with the same capacitors, each alone and with the banks' cell
    set out [path $specfile studies neutralise]
    set banksText [gomid::banks::netlist [dict get $modulator bank] $source]
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set cards [lsearch -all -inline [split [gomid::modulator::netlist $neutralised $source] \n] XN*]
    if {[llength $cards] != 4 || ![regsub -line {^\.ends vector_modulator\s*$} $text "* Neutralisers added by gomid neutralise, a study copy\n[join $cards \n]\n.ends vector_modulator" text]} {
        return -code error -errorcode {GOMID FLOW neutralise} "neutralise: $extracted has no '.ends vector_modulator' line to add the neutralisers before"
    }
    set files [dict create \
        schematic_neutralised$suffix.spice [gomid::modulator::netlist $neutralised $source] \
        schematic_neutralised${suffix}_banks.spice [gomid::modulator::cells $neutralised $source] \
        extracted_neutralised$suffix.spice $text \
        extracted_neutralised${suffix}_banks.spice $text$banksText]
    dict for {file content} $files {
        gomid::netlist::write_file [file join $out $file] $content
    }

    # Bank tables: the schematics' own from their study, the drawn cell's moved by its shift
    set unit [dict get $modulator bank unit_farad]
    set plainStudy [gomid::banks::study $spec $modulator $sizingCells $modelfile \
        [lmap state [dict get $modulator control] {dict merge $state {bank_i 0 bank_q 0}}] plain]
    set choice [choose_banks $spec $neutralised [file join [root] $out schematic_neutralised${suffix}_banks.spice] \
        [file join [root] $out extracted_neutralised${suffix}_banks.spice] $modelfile neutralise$suffix/]
    set tables [dict create \
        schematic [dict get [gomid::banks::choose $plainStudy] table] \
        schematic_neutralised$suffix [dict get [gomid::banks::choose [dict get $choice study]] table] \
        extracted_neutralised$suffix [lmap state [dict get $choice control] {list [dict get $state bank_i] [dict get $state bank_q]}]]
    dict for {name table} $tables {
        gomid::netlist::write_file [file join $out bank_table_$name.txt] [study_table $table $unit $source neutralise]
    }
    puts [format "neutralise: the extracted cell with neutralisers holds %.2f units (state %d) at tt with its table; the schematic study moved by the layout %.2f units (state %d)" \
        [dict get $choice found worst] [dict get $choice found code] [dict get $choice worst worst] [dict get $choice worst code]]

    # The load study of each
    set corners [dict get $options -corners]
    load $specfile [dict create -cell [path $specfile cells vector_modulator.spice] -table [file join $out bank_table_schematic.txt] -corners $corners]
    foreach name [list schematic_neutralised$suffix extracted_neutralised$suffix] {
        load $specfile [dict create -cell [file join $out $name.spice] -table [file join $out bank_table_$name.txt] -corners $corners]
    }
}

# A dummy tail as a study that changes no view: in every state, a path at code 0 runs at the dummy code with both
# its sign cascodes on, so its pair loads the filter as a pair with current does while its current reaches both
# outputs alike. The bank units are chosen again on the extracted cell at tt and the nominal temperature from a
# banks bench run without banks, then the load study runs with them. Writes into studies/dummy/ and
# studies/filter_load/.
proc gomid::flow::dummy {specfile {options {}}} {
    lassign [design $specfile] spec design
    set source [label $specfile]
    set modulator [dict get $design modulator]
    set options [dict merge [dict create -corners tt -code 16] $options]
    set code [dict get $options -code]
    set cell [path $specfile extract vector_modulator.spice]
    set control [path $specfile design control.txt]
    set table [path $specfile design bank_table.txt]
    foreach needed [list $cell $control $table] {
        if {![file exists $needed]} {
            return -code error -errorcode {GOMID FLOW dummy} "dummy: $needed is missing, run gomid netlist and gomid extract first"
        }
    }
    set count [expr {1 << [dict get $spec bits]}]
    set controls [gomid::load::dummied [gomid::load::controls $control $table $count [dict get $modulator dac bits]] $code]

    # Bank units from the extracted cell without banks
    set plain [lmap entry $controls {dict merge $entry {bank_i 0 bank_q 0}}]
    set cells [list $cell [path $specfile cells cap_bank.spice]]
    set deck [gomid::bench::banks $spec [gomid::modulator::bench_design $modulator] $plain $source]
    set results [gomid::ngspice::run [list [dict create name studies/dummy$code/plain_tt deck [with_models $specfile $spec tt $deck $cells]]]]
    set folder [dict get $results studies/dummy$code/plain_tt folder]
    set step [dict get $modulator bank layout unit_farad]
    set units [gomid::load::balanced [gomid::measure::read_states [file join $folder banks_ac.txt] {iip v(ip) iin v(in) iqp v(qp) iqn v(qn)}] $step]
    set file [path $specfile studies dummy bank_table_dummy$code.txt]
    gomid::netlist::write_file $file [study_table $units $step $source dummy]
    puts "wrote $file"
    set controls [lmap entry $controls unit $units {dict merge $entry [dict create bank_i [lindex $unit 0] bank_q [lindex $unit 1]]}]

    set corners [dict get $options -corners]
    foreach corner $corners {
        corner_point $spec $corner
    }
    set command [list gomid dummy -spec $source -code $code]
    if {$corners ne "tt"} {
        lappend command -corners $corners
    }
    run_load $specfile $spec $modulator $controls $cell extracted_dummy$code $corners $command \
        "control $control with the dummy code $code on every path at code 0, bank table $file"
}

proc gomid::flow::main {argv} {
    variable usage
    set step [lindex $argv 0]
    set specfile specs/xband.tcl
    set jobs {}

    # Take out the tables step's flag, which has no value
    set flags {}
    set at [lsearch -exact $argv -per-length]
    if {$step eq "tables" && $at > 0} {
        set argv [lreplace $argv $at $at]
        lappend flags -per-length
    }
    set extra {}
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -spec { set specfile [relative $value] }
            -j { set jobs $value }
            -netlist {
                if {$step ne "headroom"} {
                    puts stderr "gomid: -netlist belongs to the headroom step\n$usage"
                    exit 2
                }
                variable start
                set flags [list [file normalize [file join $start $value]]]
            }
            -cell - -table {
                if {$step ne "load"} {
                    puts stderr "gomid: option '$option' belongs to the load step\n$usage"
                    exit 2
                }
                dict set extra $option [relative $value]
            }
            -scale {
                if {$step ne "neutralise"} {
                    puts stderr "gomid: option '$option' belongs to the neutralise step\n$usage"
                    exit 2
                }
                dict set extra $option $value
            }
            -code {
                if {$step ne "dummy"} {
                    puts stderr "gomid: option '$option' belongs to the dummy step\n$usage"
                    exit 2
                }
                dict set extra $option $value
            }
            -corners {
                if {$step ni {load neutralise dummy}} {
                    puts stderr "gomid: option '$option' belongs to the load, neutralise and dummy steps\n$usage"
                    exit 2
                }
                dict set extra $option $value
            }
            default {
                puts stderr "gomid: unknown option '$option'\n$usage"
                exit 2
            }
        }
    }
    if {$jobs ne ""} {
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "gomid: -j takes a positive count, not '$jobs'"
            exit 2
        }
        set gomid::ngspice::jobs $jobs
    }
    if {$step ni {tables size netlist layout extract retune banks filter study budget headroom pending load neutralise
            dummy}} {
        puts stderr $usage
        exit [expr {$step in {help -h --help} ? 0 : 2}]
    }
    if {$step in {load neutralise dummy}} {
        lappend flags $extra
    }
    # The step's time closes its output, so that a log of the flow gives the time of each step
    set started [clock milliseconds]
    if {[catch {$step $specfile {*}$flags} message]} {
        puts stderr "gomid $step: $message"
        exit 1
    }
    puts [format "gomid %s took %.0f s" $step [expr {([clock milliseconds] - $started) / 1000.0}]]
}
