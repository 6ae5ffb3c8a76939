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

proc extract {folder sizing args} {
    file mkdir [file join $folder build extract]
    run_tool $folder [python] [file join $::root layout extract_quad_filter.py] [file join $folder build gds quad_filter.gds] \
        $sizing [file join $folder build extract quad_filter.spice] {*}$args
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Resistance between two nodes through the netlist's R lines, by nodal analysis of the nodes joined to them
proc effective_resistance {text from to} {
    set links {}
    foreach {- a b ohms} [regexp -all -inline -line {^R\S* (\S+) (\S+) (\S+)$} $text] {
        if {![string is double -strict $ohms] || $ohms <= 0} {
            error "resistor $a $b has the value '$ohms'"
        }
        lappend links $a $b $ohms
    }
    set nodes [list $to]
    for {set grown 1} {$grown} {} {
        set grown 0
        foreach {a b ohms} $links {
            if {($a in $nodes) != ($b in $nodes)} {
                lappend nodes [expr {$a in $nodes ? $b : $a}]
                set grown 1
            }
        }
    }
    if {$from ni $nodes} {
        error "no resistor path joins $from to $to"
    }

    # conductance matrix with the node 'to' grounded, one amp into 'from'
    set free [lrange $nodes 1 end]
    set size [llength $free]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach {a b ohms} $links {
        set i [lsearch -exact $free $a]
        set j [lsearch -exact $free $b]
        if {$i < 0 && $j < 0} {
            continue
        }
        foreach {p q} [list $i $j $j $i] {
            if {$p >= 0} {
                lset matrix $p $p [expr {[lindex $matrix $p $p] + 1.0 / $ohms}]
                if {$q >= 0} {
                    lset matrix $p $q [expr {[lindex $matrix $p $q] - 1.0 / $ohms}]
                }
            }
        }
    }
    lset matrix [lsearch -exact $free $from] $size 1.0

    # solve by Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach x [lindex $matrix $row] y [lindex $matrix $column] {
                lappend updated [expr {$x - $factor * $y}]
            }
            lset matrix $row $updated
        }
    }
    set index [lsearch -exact $free $from]
    return [expr {[lindex $matrix $index $size] / [lindex $matrix $index $index]}]
}

# The node of an output's R2 head and of its C2 top plate in the extracted netlist
proc output_tower {text output middle} {
    set head {}
    foreach {line a b} [regexp -all -inline -line {^X\S+ (\S+) (\S+) vss rppd .*$} $text] {
        foreach {near far} [list $a $b $b $a] {
            if {[regexp "^${output}(_|\$)" $near] && [regexp "^${middle}(_|\$)" $far]} {
                lappend head $near
            }
        }
    }
    set plate {}
    foreach {line top} [regexp -all -inline -line {^X\S+ (\S+) \S+ cap_cmim .*$} $text] {
        if {[regexp "^${output}(_|\$)" $top]} {
            lappend plate $top
        }
    }
    if {[llength $head] != 1 || [llength $plate] != 1} {
        error "$output: R2 heads '$head', C2 plates '$plate'"
    }
    return [list $head $plate]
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

set magic [file join $folder build extract magic]

test layout-extract-1 {the own extraction holds Magic's devices and each spiral once} -body {
    puts "layout: extracting with Magic"
    lassign [extract $folder $legal --keep $magic] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set text [read_text [file join $folder build extract quad_filter.spice]]
    list [regexp -line {^\.subckt quad_filter inp inn ip qp in qn bias_i bias_q vss$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ vss rppd l=0\.6u w=3u postsim=1$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ cap_cmim } $text] \
        [regexp -line {^XLI ip_t\d+ bias_i_t\d+ in_t\d+ vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -line {^XLQ qp_t\d+ bias_q_t\d+ qn_t\d+ vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -all -line {^CL[IQ][AB] \S+ vss 15\.2f$} $text] \
        [regexp -all -line {^CL[IQ]C bias_[iq]_t\d+ vss 30\.4f$} $text]
} -result {1 8 8 1 1 4 2}

test layout-resistance-1 {the extraction holds the wiring's resistors, and the four output towers agree} -body {
    set text [read_text [file join $folder build extract quad_filter.spice]]
    set resistors [regexp -all -line {^R\S* \S+ \S+ \S+$} $text]
    set towers {}
    foreach {output middle} {ip a0 qp a1 in a2 qn a3} {
        lappend towers [effective_resistance $text {*}[output_tower $text $output $middle]]
    }
    puts "layout: $resistors resistors, R2 head to C2 plate [lmap ohms $towers {format %.3f $ohms}] ohm"
    list [expr {$resistors >= 16}] [expr {([tcl::mathfunc::max {*}$towers] - [tcl::mathfunc::min {*}$towers]) \
        < 0.01 * [tcl::mathfunc::min {*}$towers]}]
} -result {1 1}

test layout-resistance-2 {R2's output tower matches a hand count of its cuts and squares within 20 %} -body {
    puts "layout: counting R2's output tower in the drawn layout"
    lassign [run_tool $folder [python] [file join $cases tower_count.py] [file join $folder build gds quad_filter.gds]] status count
    if {$status || ![regexp -line {^ohm (\S+)$} $count -> hand]} {
        error "hand count failed: $count"
    }
    set text [read_text [file join $folder build extract quad_filter.spice]]
    set extracted [effective_resistance $text {*}[output_tower $text ip a0]]
    puts "$count\nlayout: hand count [format %.3f $hand] ohm, extraction [format %.3f $extracted] ohm"
    expr {abs($extracted / $hand - 1.0) < 0.2}
} -result 1

test layout-deck-1 {a garbled resistor in Magic's resistance deck fails} -body {
    set garbled [makeDirectory layout_garbled_deck]
    file delete -force [file join $garbled magic]
    file copy $magic [file join $garbled magic]
    set deck [file join $garbled magic resistance resistance.spice]
    set text [read_text $deck]
    regsub -line {^(R\S* \S+ \S+ )\S+$} $text {\1three} text
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    file mkdir [file join $garbled build gds]
    lassign [extract $garbled $legal --reuse [file join $garbled magic]] status output
    list $status [regexp {cannot read the value 'three'} $output] [file exists [file join $garbled build extract quad_filter.spice]]
} -result {1 1 0}

test layout-deck-2 {a missing resistance deck fails} -body {
    set missing [makeDirectory layout_missing_deck]
    file delete -force [file join $missing magic]
    file copy $magic [file join $missing magic]
    file delete [file join $missing magic resistance resistance.spice]
    lassign [extract $missing $legal --reuse [file join $missing magic]] status output
    list $status [regexp {Magic left no \S*resistance.spice} $output] [file exists [file join $missing build extract quad_filter.spice]]
} -result {1 1 0}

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
