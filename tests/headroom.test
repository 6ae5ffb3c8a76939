# Headroom check of a given netlist

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join $root lib]]
}
package require gomid
set gomid [file join $root bin gomid]
set schematic [file join $root cells vector_modulator.spice]
set cases [file join $root tests cases modulator]
set scratch [file join $root build tests headroom]
file mkdir $scratch

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The modulator of the written sizing
proc written_modulator {root} {
    set sizing [interp create -safe]
    interp eval $sizing [contents [file join $root build xband design sizing.tcl]]
    set design [interp eval $sizing {set sizing}]
    interp delete $sizing
    return [dict get $design modulator]
}

# The committed schematic with one line changed, in the scratch folder
proc edited {name pattern replacement} {
    set text [contents $::schematic]
    if {![regsub -line $pattern $text $replacement text]} {
        error "edited: '$pattern' is not in the committed schematic"
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A fault case applied to the committed schematic; patch stops where the schematic has moved
proc fault {name} {
    set path [file join $::scratch $name.spice]
    exec patch -s -F 0 -o $path $::schematic [file join $::cases $name.patch]
    return $path
}

# The check on one netlist, run once a case, an error kept as well; the ngspice runs are reused while their inputs
# stay the same
set rooms {}
proc room {name netlist} {
    if {![dict exists $::rooms $name]} {
        puts "    headroom check of $name ([file tail $netlist])"
        set saved [gomid::ngspice::root]
        set folder [pwd]
        set started [clock milliseconds]
        cd $::root
        set code [catch {gomid::flow::check_headroom specs/xband.tcl $netlist} result]
        cd $folder
        gomid::ngspice::root $saved
        set seconds [expr {([clock milliseconds] - $started) / 1e3}]
        if {$code} {
            puts [format "    %s: %.0f s, stopped: %s" $name $seconds $result]
        } else {
            puts [format "    %s: %.0f s, %d failures" $name $seconds [llength [dict get $result failures]]]
            foreach line [split [gomid::flow::headroom_text $result] \n] {
                puts "      $line"
            }
        }
        dict set ::rooms $name [list $code $result]
    }
    lassign [dict get $::rooms $name] code result
    if {$code} {
        error $result
    }
    return $result
}

# Operating points of one corner's run of a checked netlist
proc run_points {name corner} {
    return [gomid::modulator::read_headroom [file join $::root build xband runs headroom $name headroom_$corner run.log]]
}

# VDS of a device at tt, the nominal temperature and supply, in a state
proc nominal_vds {points device state} {
    dict for {key devices} $points {
        lassign $key temperature supply index
        if {$temperature == 27 && $supply == 1.2 && $index == $state} {
            return [dict get $devices $device vds]
        }
    }
    error "no operating point at 27 C, 1.2 V, state $state"
}

# First state of the control table whose code on a path holds a bit
proc state_with {control path bit} {
    foreach state $control index [lsearch -all $control *] {
        if {([dict get $state dac_$path] >> $bit) & 1} {
            return $index
        }
    }
    error "no state holds bit $bit of path $path"
}

# Netlists that cannot be checked

test headroom-netlist-1 {the committed schematic is taken as it is, with the sizing's banks added} -body {
    set modulator [written_modulator $root]
    set text [contents $schematic]
    set cell [gomid::modulator::cell_text $modulator $text vector_modulator.spice]
    list [string equal [string range $cell 0 [string length $text]-1] $text] \
        [regexp -line {^\.subckt cap_bank } $cell] [string equal [gomid::modulator::cell_text $modulator $cell both] $cell]
} -result {1 1 1}

test headroom-netlist-2 {a netlist without the cell, with other pins, without a device or with one twice fails} -body {
    set modulator [written_modulator $root]
    set text [contents $schematic]
    set faulty [list \
        [regsub -line {^\.ends.*$} $text ""] \
        [regsub -line {^\.subckt vector_modulator ip in } $text ".subckt vector_modulator in ip "] \
        [regsub -line {^XSI5 .*$} $text ""] \
        [regsub -line {^(XSQ1 .*)$} $text "\\1\n\\1"] \
        "garbled\n"]
    set messages {}
    foreach netlist $faulty {
        catch {gomid::modulator::cell_text $modulator $netlist case.spice} message
        lappend messages [lindex [split $message :] 0]
    }
    set messages
} -result {{case.spice holds no .subckt vector_modulator with its .ends} case.spice {case.spice has no transistor XSI5} {case.spice holds XSQ1 2 times} {case.spice holds no .subckt vector_modulator with its .ends}}

test headroom-netlist-3 {a missing netlist stops the step} -body {
    set code [catch {exec tclsh $gomid headroom -netlist [file join $cases none.spice]} message]
    list $code [regexp {none.spice is missing} $message]
} -result {1 1}

test headroom-netlist-4 {a netlist that ngspice cannot read fails} -body {
    set netlist [edited garbled {^(XSI5 .*) w=960u } {\1 w={nowidth} }]
    catch {room garbled $netlist} message
    regexp {ngspice} $message
} -result 1

test headroom-option-1 {only the headroom step takes -netlist} -body {
    set code [catch {exec tclsh $gomid netlist -netlist $schematic} message]
    list $code [regexp {belongs to the headroom step} $message]
} -result {1 1}

# The clean design

test headroom-clean-1 {the committed schematic passes, with the figures of the size step's own run} -body {
    set room [room clean $schematic]
    set written [dict get [written_modulator $root] headroom]
    list [llength [dict get $room failures]] \
        [expr {abs([dict get $room least] - [dict get $written least]) < 1e-4}] \
        [string equal [dict get $room where] [dict get $written where]] \
        [expr {abs([dict get $room tail] - [dict get $written tail]) < 1e-4}]
} -result {0 1 1 1}

# The drop that the check reads as the switch's VDS, against the node voltages of a second run at one point
test headroom-clean-2 {a switch's drop equals its drain less its source node in an own operating point} -body {
    room clean $schematic
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set modulator [written_modulator $root]
    set control [dict get $modulator control]
    set state [state_with $control i 5]
    set folder [file join $root build xband headroom vector_modulator]
    set point [dict create corner tt process tt section typ vdd 1.2 temperature 27]
    set lines [gomid::modulator::harness $spec $modulator $point [file join $folder vector_modulator.spice] \
        [file join $folder spiral.inc] none [list ".options gmin=1e-15"]]
    lappend lines ".control" {*}[gomid::modulator::alters [dict get $modulator dac bits] 1.2 [lindex $control $state]] \
        "op" "let drop = v(xdut.ti) - v(xdut.ui5)" "print drop" ".endc" ".end"
    set saved [gomid::ngspice::root]
    gomid::ngspice::root $scratch
    try {
        set result [gomid::ngspice::run [list [dict create name drop measures drop deck "[join $lines \n]\n"]]]
    } finally {
        gomid::ngspice::root $saved
    }
    set read [nominal_vds [run_points vector_modulator tt] XSI5 $state]
    set nodes [dict get $result drop measures drop]
    puts [format "    XSI5 in state %d at tt, 27 C, 1.2 V: %.3f mV read, %.3f mV from the nodes" $state [expr {$read * 1e3}] [expr {$nodes * 1e3}]]
    expr {$read > 1e-3 && abs($read - $nodes) < 1e-5}
} -result 1

# The deck takes the cells inline without their cap_cmim, whose 55 mohm beside the gmin of 1e-15 S stopped a point
test headroom-deck-1 {the deck holds the cells inline without their cap_cmim; a missing cell file fails} -body {
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set modulator [written_modulator $root]
    set point [dict create corner tt process tt section typ vdd 1.2 temperature 27]
    set cellfile [file join $scratch deck_cells.spice]
    set channel [open $cellfile w]
    puts $channel ".subckt cell a b c\nXNA a b cap_cmim w=7u l=7u\nXM1 a b c c sg13_lv_nmos w=1u l=0.13u ng=1\nXnb c b CAP_CMIM w=7u l=7u\nRkeep a c 1k\n.ends cell"
    close $channel
    set control [lrange [dict get $modulator control] 0 0]
    set deck [gomid::modulator::headroom_deck $spec $modulator $point $cellfile [file join $root models spiral.inc] $control]
    set missing [catch {gomid::modulator::headroom_deck $spec $modulator $point [file join $scratch none.spice] \
        [file join $root models spiral.inc] $control} message]
    list [regexp -nocase -line {^X\S+ .*cap_cmim} $deck] [string match "*deck_cells.spice inline, without its 2 cap_cmim*" $deck] \
        [regexp -line {^XM1 a b c c sg13_lv_nmos} $deck] [regexp -line {^Rkeep a c 1k$} $deck] \
        [regexp -line {^\.include .*deck_cells} $deck] $missing [string match "*cannot read*none.spice*" $message]
} -result {0 1 1 1 0 1 1}

test headroom-command-1 {the step on the built cell prints its figures and passes} -body {
    set output [exec tclsh $gomid headroom -spec specs/xband.tcl]
    list [regexp {least VDS - VDSAT [0-9.]+ mV} $output] [regexp {greatest switch drop [0-9.]+ mV} $output] \
        [regexp {headroom check passed} $output]
} -result {1 1 1}

# Greatest drop of one switch over corners of a checked netlist, by the check's own rule for a switch
proc device_drop {name device {corners {tt ss ff sf fs}}} {
    set drop -Inf
    set where ""
    foreach corner $corners {
        set judged [gomid::modulator::judge_headroom [run_points $name $corner] [list $device switch] $corner]
        if {[dict get $judged drop] > $drop} {
            set drop [dict get $judged drop]
            set where [dict get $judged drop_where]
        }
    }
    puts [format "    %s: %s drops at most %.2f mV (%s)" $name $device [expr {$drop * 1e3}] [gomid::flow::Where $where]]
    return $drop
}

# A switch that breaks the rule

test headroom-rule-1 {XSQ1 at one finger drops more than a switch may, and the check fails on it} -body {
    set room [room xsq1_one_finger [fault xsq1_one_finger]]
    list [expr {[llength [dict get $room failures]] > 0}] [lindex [dict get $room drop_where] 1] \
        [expr {[dict get $room drop] > $gomid::modulator::switch_drop}]
} -result {1 XSQ1 1}

test headroom-command-2 {the step fails on that netlist and lists the cases} -body {
    set netlist [fault xsq1_one_finger]
    set code [catch {exec tclsh $gomid headroom -netlist $netlist} message]
    list $code [regexp {headroom check failed in \d+ cases} $message] [regexp {switch XSQ1 drops} $message]
} -result {1 1 1}

# Faults drawn at random on the committed schematics (seed 1222). No sign-off row at tt, slow or fast moved by
# 0.01 under any of them, so the headroom check is the one left to see them.

test headroom-survivor-xsi5_doubled {XSI5 at twice its width passes: a survivor on signoff/pending} -body {
    set room [room xsi5_doubled [fault xsi5_doubled]]
    device_drop xsi5_doubled XSI5
    llength [dict get $room failures]
} -result 0

test headroom-survivor-xsi0_doubled {XSI0 at twice its width passes: a survivor on signoff/pending} -body {
    set room [room xsi0_doubled [fault xsi0_doubled]]
    device_drop xsi0_doubled XSI0
    llength [dict get $room failures]
} -result 0

test headroom-survivor-xsq1_halved {XSQ1 at half its width is checked through and passes: a survivor on signoff/pending} -body {
    set room [room xsq1_halved [fault xsq1_halved]]
    llength [dict get $room failures]
} -result 0

# A switch in triode at the same current drops in inverse proportion to its width; the ss runs, where the drops are
# greatest, are compared.
test headroom-scale-1 {the faulted switches drop about half and twice what they drop in the clean design} -body {
    room clean $schematic
    room xsi5_doubled [fault xsi5_doubled]
    catch {room xsq1_halved [fault xsq1_halved]}
    set doubled [expr {[device_drop xsi5_doubled XSI5 ss] / [device_drop vector_modulator XSI5 ss]}]
    set halved [expr {[device_drop xsq1_halved XSQ1 ss] / [device_drop vector_modulator XSQ1 ss]}]
    puts [format "    drop ratios: %.3f for XSI5 doubled, %.3f for XSQ1 halved" $doubled $halved]
    list [expr {$doubled > 0.4 && $doubled < 0.6}] [expr {$halved > 1.6 && $halved < 2.5}]
} -result {1 1}

cleanupTests
