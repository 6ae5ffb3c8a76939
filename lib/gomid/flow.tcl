# Flow steps and the command line

namespace eval gomid::flow {
    namespace export main size netlist layout extract folder path current label

    variable start [pwd]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Folders under build/ that other tools own, so no specification may take their name
    variable reserved {signoff tests extracted runs}

    # The specification that the running step works on
    variable specification ""

    variable usage "usage: gomid STEP ?-spec FILE? ?-j N?
Each step writes under build/NAME/, NAME the root name of the specification file.
steps:
  size      size the filter and its spirals, write design/
  netlist   write cells/, models/, benches/ and the sign-off configuration signoff/
  layout    draw gds/quad_filter.gds with KLayout
  extract   write the own extraction extract/quad_filter.spice"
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

# A path in the folder of the specification that the running step works on
proc gomid::flow::current {args} {
    variable specification
    if {$specification eq ""} {
        return -code error -errorcode {GOMID FLOW none} "no flow step is running, so there is no build folder"
    }
    return [path $specification {*}$args]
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

# Read the specification and size the filter; nothing is written until both succeed
proc gomid::flow::sizing {specfile} {
    variable specification
    name $specfile
    set specification $specfile
    gomid::ngspice::root [file join [root] [path $specfile runs]]
    set spec [gomid::spec::read $specfile]
    return [list $spec [gomid::filter::size $spec]]
}

proc gomid::flow::write_design {specfile design} {
    set source [label $specfile]
    gomid::netlist::write_file [path $specfile design sizing.tcl] \
        "# Filter sizing, written by gomid size from $source. Do not edit.\n[list set sizing $design]\n"
    gomid::netlist::write_file [path $specfile design quad_filter.json] [gomid::netlist::sizing_json $design]
}

proc gomid::flow::size {specfile} {
    lassign [sizing $specfile] spec design
    puts [gomid::filter::describe $design]
    write_design $specfile $design
    puts "wrote [path $specfile design]"
    return [list $spec $design]
}

# Netlists, bench and sign-off files, all made before the first is written
proc gomid::flow::netlist {specfile} {
    lassign [sizing $specfile] spec design
    puts [gomid::filter::describe $design]
    set source [label $specfile]
    set name [name $specfile]
    lassign [dict get $spec spiral_q] q frequency qtemp
    set locked [gomid::config::read_locked [file join signoff phase_shifter.limits.toml]]
    set files [list \
        [path $specfile cells quad_filter.spice] [gomid::netlist::quad_filter $design $source] \
        [path $specfile models spiral.lib] [gomid::spiral::model_text $q $frequency $qtemp $source] \
        [path $specfile benches filter.sp] [gomid::netlist::filter_bench $spec $source] \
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

proc gomid::flow::layout {specfile} {
    size $specfile
    kit_environment
    set gds [path $specfile gds quad_filter.gds]
    file mkdir [file dirname $gds]
    file delete $gds
    tool layout klayout -zz -r layout/quad_filter.py \
        -rd params=[path $specfile design quad_filter.json] -rd out=$gds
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
    kit_environment
    set gds [path $specfile gds quad_filter.gds]
    set netlist [path $specfile extract quad_filter.spice]
    if {![file exists $gds]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: $gds is missing, run gomid layout first"
    }
    file mkdir [file dirname $netlist]
    file delete $netlist
    tool extract [python] layout/extract_quad_filter.py $gds [path $specfile design quad_filter.json] $netlist
    if {![file exists $netlist]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: no $netlist was written"
    }
    puts "wrote $netlist"
}

proc gomid::flow::main {argv} {
    variable usage
    set step [lindex $argv 0]
    set specfile specs/xband.tcl
    set jobs {}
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
    if {$step ni {size netlist layout extract}} {
        puts stderr $usage
        exit [expr {$step in {help -h --help} ? 0 : 2}]
    }
    if {[catch {$step $specfile} message]} {
        puts stderr "gomid $step: $message"
        exit 1
    }
}
