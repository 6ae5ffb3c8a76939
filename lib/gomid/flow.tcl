# Flow steps and the command line

namespace eval gomid::flow {
    namespace export main size netlist layout extract folder path label

    variable start [pwd]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Folders under build/ that other tools own, so no specification may take their name
    variable reserved {signoff tests extracted runs}

    # Trial layouts whose extracted wiring the sizing takes in
    variable passes 2

    # States that the compression bench drives: those whose 1 dB point was least at every corner in the study,
    # state 3 and its twin in the second quadrant, 11 (states 19 and 27 repeat them with both signs turned)
    variable driven {3 11}

    variable usage "usage: gomid STEP ?-spec FILE? ?-j N?
Each step writes under build/NAME/, NAME the root name of the specification file.
steps:
  tables    write gm/ID tables of sg13_lv_nmos, gmid/CORNER.tsv (-per-length: one run a length, gmid_per_length/)
  size      size the filter over trial layouts in tune/, then the modulator from the tables, write design/
  netlist   write cells/, models/, benches/, design/control.txt and the sign-off configuration signoff/
  layout    draw gds/quad_filter.gds with KLayout
  extract   write the own extraction extract/quad_filter.spice
  study     run the one-time compression study of every state at three corners into study/"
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
    variable passes
    name $specfile
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set spec [gomid::spec::read $specfile]
    set design [gomid::filter::size $spec]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set parasitics [trial $specfile $spec $design $pass]
        puts [format "trial %d: %.2f fF of wiring on each output and %.2f fF on each input, wiring R %.2f and %.2f ohm with R1 and R2, %.2f and %.2f ohm with C1 and C2" \
            $pass [expr {[dict get $parasitics node] * 1e15}] [expr {[dict get $parasitics input] * 1e15}] \
            {*}[lmap kind {r1 r2 c1 c2} {dict get $parasitics wire $kind}]]
        set design [gomid::filter::size $spec $parasitics]
    }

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
    if {abs($mean - $load) > 0.1 * $load} {
        puts [format "warning: the filter is sized for filter_load %.1f fF, but the modulator's input is %.1f fF a side on average" \
            [expr {$load * 1e15}] [expr {$mean * 1e15}]]
    }
    return [list $spec $design]
}

# Draw and extract one sizing under tune/ and measure its parasitics
proc gomid::flow::trial {specfile spec design pass} {
    set folder [path $specfile tune pass$pass]
    file mkdir $folder
    set json [file join $folder quad_filter.json]
    set model [file join $folder spiral.lib]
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
    puts "wrote [path $specfile design]"
    return [list $spec $design]
}

# The written sizing, or a new one where it is missing or older than the specification or the tool's sources
proc gomid::flow::design {specfile} {
    set file [path $specfile design sizing.tcl]
    set sources [concat [list $specfile] [glob -nocomplain lib/gomid/*.tcl layout/*.py]]
    set stale [expr {![file exists $file]}]
    foreach source $sources {
        if {!$stale && [file mtime $source] > [file mtime $file]} {
            puts "$source is newer than $file, so the filter is sized again"
            set stale 1
        }
    }
    if {$stale} {
        return [size $specfile]
    }
    name $specfile
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set spec [gomid::spec::read $specfile]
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
        [path $specfile models spiral.lib] [gomid::spiral::model_text $q $frequency $qtemp $source] \
        [path $specfile benches filter.sp] [gomid::netlist::filter_bench $spec $source] \
        [path $specfile cells vector_modulator.spice] [gomid::modulator::netlist $modulator $source] \
        [path $specfile design control.txt] [gomid::modulator::control_text $control $source] \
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
    tool extract [python] layout/extract_quad_filter.py $gds $json $netlist
    if {![file exists $netlist]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: no $netlist was written"
    }
}

proc gomid::flow::layout {specfile} {
    design $specfile
    set gds [path $specfile gds quad_filter.gds]
    draw [path $specfile design quad_filter.json] $gds
    puts "wrote $gds"
}

proc gomid::flow::python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc gomid::flow::extract {specfile} {
    set netlist [path $specfile extract quad_filter.spice]
    extract_to [path $specfile gds quad_filter.gds] [path $specfile design quad_filter.json] $netlist
    puts "wrote $netlist"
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
# one corner, the spiral model and the built cells, the extracted filter among them
proc gomid::flow::with_models {specfile spec corner deck} {
    lassign [dict get $spec supply] low nominal high
    lassign [dict get $spec temperature] cold room hot
    set settings [dict create tt [list tt typ $nominal $room] slow [list ss wcs $low $hot] fast [list ff bcs $high $cold]]
    lassign [dict get $settings $corner] process section vdd temperature
    set lines [split $deck \n]
    set head [list [lindex $lines 0] \
        ".lib [gomid::spec::corner_lib $spec mos] mos_$process" \
        ".lib [gomid::spec::corner_lib $spec res] res_$section" \
        ".lib [gomid::spec::corner_lib $spec cap] cap_$section" \
        ".temp $temperature" \
        ".include [file join [root] [path $specfile models spiral.lib]]" \
        ".include [file join [root] [path $specfile extract quad_filter.spice]]" \
        ".include [file join [root] [path $specfile cells vector_modulator.spice]]"]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^\.param vdd = \S+$} $body ".param vdd = $vdd" body]} {
        return -code error -errorcode {GOMID FLOW deck} "the deck has no '.param vdd' line to set for $corner"
    }
    return "[join $head \n]\n$body"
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
        set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
        set ::env(SIGNOFF_DIR) $folder
        try {
            set output [exec tclsh [file join [root] benches compression_post.tcl] $tone $port {*}$states]
        } finally {
            if {$saved eq ""} {
                unset ::env(SIGNOFF_DIR)
            } else {
                set ::env(SIGNOFF_DIR) $saved
            }
        }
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
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -spec { set specfile [relative $value] }
            -j { set jobs $value }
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
    if {$step ni {tables size netlist layout extract study}} {
        puts stderr $usage
        exit [expr {$step in {help -h --help} ? 0 : 2}]
    }
    if {[catch {$step $specfile {*}$flags} message]} {
        puts stderr "gomid $step: $message"
        exit 1
    }
}
