# Command line

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set gomid [file join $root bin gomid]

# The design files and their times before a step, to tell whether the step wrote any
proc design_state {} {
    set state {}
    foreach path [lsort [glob -nocomplain [file join $::root build design *]]] {
        lappend state $path [file mtime $path] [file size $path]
    }
    return $state
}

test flow-bad-spec-1 {a bad specification stops the step, names the key and writes nothing} -body {
    set before [design_state]
    after 1100
    set code [catch {exec tclsh $gomid size -spec [file join $root tests cases spec unknown_key.tcl]} message]
    list $code [regexp {unknown key} $message] [string equal $before [design_state]]
} -result {1 1 1}

test flow-bad-spec-2 {a kit that is not installed stops the netlist step and writes nothing} -body {
    set before [design_state]
    set netlist [file join $root cells quad_filter.spice]
    set stamp [file mtime $netlist]
    after 1100
    set code [catch {exec tclsh $gomid netlist -spec [file join $root tests cases spec nokit.tcl]} message]
    list $code [regexp {'nokit'} $message] [string equal $before [design_state]] [expr {[file mtime $netlist] == $stamp}]
} -result {1 1 1 1}

test flow-option-1 {an unknown option is refused} -body {
    catch {exec tclsh $gomid size -speck specs/xband.tcl} message
    regexp {unknown option '-speck'} $message
} -result 1

test flow-jobs-1 {a pool size that is not a positive count is refused} -body {
    catch {exec tclsh $gomid size -j 0} message
    regexp {positive count} $message
} -result 1

cleanupTests
