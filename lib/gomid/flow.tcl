# Flow steps and the command line

namespace eval gomid::flow {
    namespace export main size netlist layout extract

    variable start [pwd]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage "usage: gomid STEP ?-spec FILE? ?-j N?
steps:
  size      size the filter and its spirals, write build/design/
  netlist   write cells/quad_filter.spice and models/spiral.lib
  layout    draw build/gds/quad_filter.gds with KLayout
  extract   write the own extraction build/extract/quad_filter.spice"
}

# Paths relative to the project's root
proc gomid::flow::root {} {
    variable root
    return $root
}

proc gomid::flow::design_folder {} {
    return [file join build design]
}

# Read the specification and size the filter; nothing is written until both succeed
proc gomid::flow::sizing {specfile} {
    set spec [gomid::spec::read $specfile]
    return [list $spec [gomid::filter::size $spec]]
}

proc gomid::flow::size {specfile} {
    lassign [sizing $specfile] spec design
    puts [gomid::filter::describe $design]
    set folder [design_folder]
    gomid::netlist::write_file [file join $folder sizing.tcl] \
        "# Filter sizing, written by gomid size from $specfile. Do not edit.\n[list set sizing $design]\n"
    gomid::netlist::write_file [file join $folder quad_filter.json] [gomid::netlist::sizing_json $design]
    return [list $spec $design]
}

proc gomid::flow::netlist {specfile} {
    lassign [size $specfile] spec design
    lassign [dict get $spec spiral_q] q frequency qtemp
    gomid::netlist::write_file cells/quad_filter.spice [gomid::netlist::quad_filter $design $specfile]
    gomid::netlist::write_file models/spiral.lib [gomid::spiral::model_text $q $frequency $qtemp $specfile]
    puts "wrote cells/quad_filter.spice and models/spiral.lib"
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
    set gds [file join build gds quad_filter.gds]
    file mkdir [file dirname $gds]
    file delete $gds
    tool layout klayout -zz -r layout/quad_filter.py \
        -rd params=[file join [design_folder] quad_filter.json] -rd out=$gds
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
    set gds [file join build gds quad_filter.gds]
    set netlist [file join build extract quad_filter.spice]
    if {![file exists $gds]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: $gds is missing, run gomid layout first"
    }
    file mkdir [file dirname $netlist]
    file delete $netlist
    tool extract [python] layout/extract_quad_filter.py $gds [file join [design_folder] quad_filter.json] $netlist
    if {![file exists $netlist]} {
        return -code error -errorcode {GOMID TOOL failed} "extract: no $netlist was written"
    }
    puts "wrote $netlist"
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
