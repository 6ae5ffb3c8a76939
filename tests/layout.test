# Layout and own extraction of quad_filter

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
package require json
lappend auto_path [file join $root lib]
package require gomid

# Run a tool from a folder, its output kept; a missing tool is an error, never a skip
proc run_tool {folder args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not installed"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # The kit's PyCell library writes its preprocessed sources to the temporary folder, so each run gets its own
    set ::env(TMPDIR) [file join $folder tmp]
    file mkdir $::env(TMPDIR)
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc draw {folder sizing} {
    file mkdir [file join $folder build gds]
    run_tool $folder klayout -zz -r [file join $::root layout quad_filter.py] \
        -rd params=$sizing -rd out=[file join $folder build gds quad_filter.gds]
}

proc extract {folder sizing} {
    file mkdir [file join $folder build extract]
    run_tool $folder [python] [file join $::root layout extract_quad_filter.py] [file join $folder build gds quad_filter.gds] \
        $sizing [file join $folder build extract quad_filter.spice]
}

# The schematic as gomid writes it, from the same sizing
proc schematic {sizing path} {
    set channel [open $sizing]
    set data [json::json2dict [read $channel]]
    close $channel
    set spiral [dict get $data spiral]
    set design [dict create \
        stage1 [dict get $data stage1] \
        stage2 [dict get $data stage2] \
        spiral [dict create w [dict get $spiral w_um] s [dict get $spiral s_um] d [dict get $spiral d_um] \
            nr_r [dict get $spiral nr_r]]]
    set channel [open $path w]
    puts -nonewline $channel [gomid::netlist::quad_filter $design [file tail $sizing]]
    close $channel
    return $data
}

set folder [makeDirectory layout_legal]
set legal [file join $cases legal.json]

test layout-floor-1 {a spiral under the PCell's least diameter is refused, not drawn larger} -body {
    puts "layout: drawing the example sizing, whose d is under the PCell's floor"
    set below [makeDirectory layout_below]
    lassign [draw $below [file join $cases below_floor.json]] status output
    list $status [regexp {d=55 um is under 97.82 um} $output] [file exists [file join $below build gds quad_filter.gds]]
} -result {1 1 0}

test layout-draw-1 {a legal sizing is drawn} -body {
    puts "layout: drawing [file tail $legal]"
    lassign [draw $folder $legal] status output
    list $status [file exists [file join $folder build gds quad_filter.gds]]
} -result {0 1}

test layout-extract-1 {the own extraction holds Magic's devices and each spiral once} -body {
    puts "layout: extracting with Magic"
    lassign [extract $folder $legal] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set channel [open [file join $folder build extract quad_filter.spice]]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.subckt quad_filter inp inn ip qp in qn bias_i bias_q vss$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ vss rppd l=0\.6u w=3u$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ cap_cmim } $text] \
        [regexp -line {^XLI ip bias_i in vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -line {^XLQ qp bias_q qn vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -all -line {^CL[IQ][AB] \S+ vss 15\.2f$} $text] \
        [regexp -all -line {^CL[IQ]C bias_[iq] vss 30\.4f$} $text]
} -result {1 8 8 1 1 4 2}

test layout-extract-2 {the extraction of a missing layout fails} -body {
    set empty [makeDirectory layout_missing]
    lassign [extract $empty $legal] status output
    list $status [file exists [file join $empty build extract quad_filter.spice]]
} -result {1 0}

test layout-extract-3 {the extraction with a garbled sizing fails} -body {
    set garbled [makeDirectory layout_garbled]
    file mkdir [file join $garbled build gds]
    file copy -force [file join $folder build gds quad_filter.gds] [file join $garbled build gds quad_filter.gds]
    lassign [extract $garbled [file join $cases garbled.json]] status output
    list $status [file exists [file join $garbled build extract quad_filter.spice]]
} -result {1 0}

test layout-signoff-1 {the machine's drc, lvs and pex pass} -body {
    puts "layout: signoff drc, lvs and pex"
    file mkdir [file join $folder cells] [file join $folder models]
    schematic $legal [file join $folder cells quad_filter.spice]
    file copy -force [file join $cases spiral_stub.lib] [file join $folder models spiral.lib]
    set channel [open [file join $folder layout.toml] w]
    puts $channel {kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 1.2
temp = 27
[[corner]]
name = "slow"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 125
[[corner]]
name = "fast"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.32
temp = -40
[library]
cells = ["quad_filter"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
[[cell]]
name = "quad_filter"
extracted = "build/extract/quad_filter.spice"
parasitics = "rc"
[spice]
include = ["models/spiral.lib"]}
    close $channel
    set here [pwd]
    cd $folder
    lassign [run_tool $folder signoff run layout.toml --only drc,lvs,pex] status output
    cd $here
    puts $output
    lmap check {drc lvs pex} {regexp -line "^PASS +$check " $output}
} -result {1 1 1}

cleanupTests
