# Output node budget

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set saved_root $gomid::ngspice::buildRoot
gomid::ngspice::root [file join $root build tests budget]
set spec [gomid::spec::read [file join $root specs xband.tcl]]
set cases [file join $root tests cases budget]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Op-point values and currents of two cascodes, the second turned round, and the voltage of each capacitor's net
proc measured {first second} {
    set values [dict create out_farad 0 out_siemens 0]
    foreach index {0 1} device [list $first $second] {
        foreach name {sdint cjd cjs cgdol cgsol gjd gjs} value [lrange $device 0 6] {
            dict set values budget_${name}_$index $value
        }
        dict set values budget_device_farad_$index [lindex $device 7]
        dict set values budget_device_siemens_$index [lindex $device 8]
    }
    foreach index {1 2 3} ratio {{-1 0} {0.1 0.05} {0 0}} {
        dict set values budget_ratio_real_$index [lindex $ratio 0]
        dict set values budget_ratio_imag_$index [lindex $ratio 1]
    }
    return $values
}

proc femto {part} {
    lassign $part farad siemens
    return [list [format %.2f [expr {$farad * 1e15}]] [format %.4f [expr {$siemens * 1e3}]]]
}

set devices {{name XA terminal d source vsense_1} {name XB terminal s source vsense_2}}
set capacitors {{C1 vss 10e-15} {C2 outn 20e-15} {C3 dip 30e-15} {C4 sign_i 5e-15}}

# Netlists

test budget-netlist-1 {the load goes, with the spiral's capacitors, and every other line stays} -body {
    set bare [gomid::budget::unloaded [read_text [file join $cases loaded.spice]] vector_modulator]
    set text [dict get $bare text]
    list [dict get $bare dropped] [regexp -line {^XRREP dip vss vss rppd} $text] [regexp -line {^C6 outn vss 30f} $text] \
        [regexp {\.subckt other outp vss\nC1 outp vss 1p} $text]
} -result {{XLOUT XRLP XRLN CLOUTA CLOUTB CLOUTC} 1 1 1}

test budget-netlist-2 {the capacitors on outp with their nets and values, continued and commented lines read} -body {
    set bare [gomid::budget::unloaded [read_text [file join $cases loaded.spice]] vector_modulator]
    lmap capacitor [gomid::budget::capacitors [dict get $bare text] vector_modulator] {
        list [lindex $capacitor 1] [format %.1f [expr {[lindex $capacitor 2] * 1e15}]]
    }
} -result {{vss 30.0} {vdd 10.0} {outn 20.0} {dip 15.0} {sign_i 5.0}}

test budget-netlist-3 {a garbled or short capacitor, a resistor on outp and a piece of outp fail} -body {
    set cell ".subckt vector_modulator outp vss\n%s\n.ends vector_modulator\n"
    lmap line {{C1 outp vss 12x} {C1 outp vss} {R1 outp vss 10} {C1 outp_t3 vss 1f}} {
        catch {gomid::budget::capacitors [format $cell $line] vector_modulator}
    }
} -result {1 1 1 1}

test budget-netlist-4 {a netlist without the cell, or ending inside it, fails} -body {
    list [catch {gomid::budget::unloaded ".subckt other a b\n.ends\n" vector_modulator} message] $message \
        [catch {gomid::budget::capacitors ".subckt vector_modulator outp vss\nC1 outp vss 1f\n" vector_modulator}]
} -result {1 {the netlist holds no .subckt vector_modulator} 1}

test budget-netlist-5 {a sense source on each cascode's terminal at outp, drain or source} -body {
    set bare [gomid::budget::unloaded [read_text [file join $cases loaded.spice]] vector_modulator]
    set sensed [gomid::budget::sensed [dict get $bare text] vector_modulator]
    set text [dict get $sensed text]
    list [dict get $sensed devices] [regexp -line {^XC1 outp_sense_1 sign_i dip vss sg13_lv_nmos } $text] \
        [regexp -line {^Vsense_2 outp outp_sense_2 0$} $text] [regexp -line {^XC2 dqn sign_q outp_sense_2 vss } $text] \
        [regexp -line {^XC3 outn sign_i dqn vss } $text]
} -result {{{name XC1 terminal d source vsense_1} {name XC2 terminal s source vsense_2}} 1 1 1 1}

test budget-netlist-6 {a gate on outp, or a device on outp that is no transistor, fails} -body {
    set cell ".subckt vector_modulator outp vss\n%s\n.ends vector_modulator\n"
    lmap line {{XG d outp s vss sg13_lv_nmos w=1u l=0.13u} {XR outp vdd vss rppd w=1u l=10u}} {
        list [catch {gomid::budget::sensed [format $cell $line] vector_modulator} message] [string range $message 0 21]
    }
} -result {{1 {XG has its gate on out}} {1 {XR on outp is a device}}}

# The split

test budget-parts-1 {each part by hand, the turned cascode read on the side that PSP calls its drain} -body {
    set omega [expr {2.0 * acos(-1) * 10e9}]
    set result [gomid::budget::parts $devices $capacitors \
        [measured {1 10e-15 99e-15 20e-15 88e-15 1e-6 9e-6 40e-15 1e-3} {-1 12e-15 77e-15 22e-15 66e-15 2e-6 7e-6 45e-15 2e-3}] 10e9]
    set parts [dict get $result parts]
    list [femto [dict get $parts junction]] [femto [dict get $parts overlap]] [femto [dict get $parts channel]] \
        [femto [dict get $parts ground]] [femto [dict get $parts partner]] [lindex [femto [dict get $parts drains]] 0] \
        [format %.4g [expr {[lindex [dict get $parts drains] 1] / ($omega * 30e-15 * 0.05)}]] [femto [dict get $parts other]] \
        [femto [dict get $result total]]
} -result {{22.00 0.0030} {42.00 0.0000} {21.00 2.9970} {10.00 0.0000} {40.00 0.0000} 27.00 1 {5.00 0.0000} {167.00 3.0942}}

test budget-parts-2 {the other side is read where PSP did not swap, in either order of the two cascodes} -body {
    set first [gomid::budget::parts $devices $capacitors \
        [measured {-1 10e-15 99e-15 20e-15 88e-15 1e-6 9e-6 40e-15 1e-3} {1 12e-15 77e-15 22e-15 66e-15 2e-6 7e-6 45e-15 2e-3}] 10e9]
    set second [gomid::budget::parts [lreverse $devices] $capacitors \
        [measured {1 12e-15 77e-15 22e-15 66e-15 2e-6 7e-6 45e-15 2e-3} {-1 10e-15 99e-15 20e-15 88e-15 1e-6 9e-6 40e-15 1e-3}] 10e9]
    list [femto [dict get $first parts junction]] [femto [dict get $second parts junction]] [femto [dict get $first parts overlap]]
} -result {{176.00 0.0160} {176.00 0.0160} {154.00 0.0000}}

test budget-parts-3 {a missing or garbled value, or an sdint that is neither 1 nor -1, fails} -body {
    set good [measured {1 10e-15 99e-15 20e-15 88e-15 1e-6 9e-6 40e-15 1e-3} {-1 12e-15 77e-15 22e-15 66e-15 2e-6 7e-6 45e-15 2e-3}]
    list [catch {gomid::budget::parts $devices $capacitors [dict remove $good budget_ratio_imag_2] 10e9} message] $message \
        [catch {gomid::budget::parts $devices $capacitors [dict replace $good budget_cjd_1 nan] 10e9}] \
        [catch {gomid::budget::parts $devices $capacitors [dict replace $good budget_sdint_0 0.5] 10e9}]
} -result {1 {the split's run gives no number for budget_ratio_imag_2} 1 1}

test budget-agree-1 {the sum 0.9 % from the direct value passes and 1.1 % fails, above and below, for C and for G} -body {
    set direct {500e-15 1e-3}
    lmap sum {{504.5e-15 1e-3} {495.5e-15 1e-3} {505.5e-15 1e-3} {494.5e-15 1e-3} {500e-15 1.011e-3} {500e-15 0.989e-3}} {
        catch {gomid::budget::agree $sum $direct test}
    }
} -result {0 0 1 1 1 1}

test budget-agree-2 {a garbled or zero direct value fails} -body {
    list [catch {gomid::budget::agree {1e-15 1e-3} {abc 1e-3} test}] [catch {gomid::budget::agree {1e-15 1e-3} {1e-15 0} test}]
} -result {1 1}

# Against Magic

test budget-magic-1 {Magic's capacitance on the net of outp and its pieces, not between two of them} -body {
    format %.1f [expr {[gomid::budget::magic_total [read_text [file join $cases magic.spice]] vector_modulator] * 1e15}]
} -result 70.0

test budget-magic-6 {capacitance by the net at the other end, and the junctions on outp from as and ps} -body {
    set text [read_text [file join $cases magic.spice]]
    set nets [gomid::budget::by_net $text vector_modulator]
    lassign [gomid::budget::junctions $text vector_modulator] area perimeter
    list [dict map {net farads} $nets {format %.1f [expr {$farads * 1e15}]}] [format %.3f [expr {$area * 1e12}]] \
        [format %.2f [expr {$perimeter * 1e6}]]
} -result {{vss 50.0 outn 20.0} 0.475 2.88}

test budget-magic-7 {a transistor on outp with a garbled or missing junction size fails} -body {
    set cell ".subckt vector_modulator outp vss\n%s\nC1 outp vss 1f\n.ends vector_modulator\n"
    lmap line {{X1 outp g s vss sg13_lv_nmos ad=abc pd=1u w=1u l=0.13u} {X1 d g outp vss sg13_lv_nmos ad=1p pd=1u w=1u l=0.13u}} {
        catch {gomid::budget::junctions [format $cell $line] vector_modulator}
    }
} -result {1 1}

test budget-magic-2 {a garbled capacitor, or no capacitor on outp, fails} -body {
    set cell ".subckt vector_modulator outp vss\n%s\n.ends vector_modulator\n"
    lmap line {{C1 outp vss 1.2.3f} {C1 outn vss 1f}} {
        catch {gomid::budget::magic_total [format $cell $line] vector_modulator}
    }
} -result {1 1}

test budget-magic-3 {9.9 % from Magic's value is within the limit and 10.1 % is not, above and below} -body {
    lmap own {1.099 0.901 1.101 0.899} {
        dict get [gomid::budget::compare $own 1.0] within
    }
} -result {1 1 0 0}

test budget-magic-4 {a garbled or zero capacitance fails} -body {
    list [catch {gomid::budget::compare abc 1.0}] [catch {gomid::budget::compare 1.0 0}] [catch {gomid::budget::compare 1.0 {}}]
} -result {1 1 1}

test budget-magic-5 {the cut for Magic fails on a missing layout, and the step on a specification never built} -body {
    set folder [makeDirectory budget_cut]
    set status [catch {exec [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}] \
        [file join $root layout extract.py] [file join $folder none.gds] [file join $root tests cases layout merge.json] \
        --cut [file join $folder cut.gds] 2>@1} output]
    set specfile [file join $folder budget_never.tcl]
    file copy -force [file join $root specs xband.tcl] $specfile
    set step [catch {exec tclsh [file join $root bin gomid] budget -spec $specfile 2>@1} message]
    list $status [string match "*no layout*" $output] [file exists [file join $folder cut.gds]] $step \
        [string match "*is missing*" $message]
} -result {1 1 0 1 1}

# Simulations

# The stand-in's wiring against its drawn values: 30 fF to vss and 10 fF to vdd, 20 fF to outn (40 fF under
# antiphase drive), 5 fF to sign_ib; the split's sum against node_deck on the same netlist without its load
test budget-node-1 {the stand-in's split by ngspice against its drawn wiring and the direct measurement} -body {
    set sizing [dict create dac [dict create bits 2] iref 10e-6 irep 10e-6 tail {volts 0.2 tc 0} \
        replica [dict create resistor {w 1 l 10}]]
    set point [lindex [gomid::modulator::points $spec] 1]
    set folder [makeDirectory budget_standin]
    set budgets [gomid::budget::measure $spec $sizing $point [dict create standin [read_text [file join $cases standin.spice]]] \
        vector_modulator "" $folder [file join $root models spiral.inc]]
    set budget [dict get $budgets standin]
    set parts [dict get $budget parts]
    lassign [dict get $budget total] farad siemens
    lassign [dict get $budget direct] direct conductance
    puts [format "    stand-in node: split %.2f fF and %.4f mS, direct %.2f fF and %.4f mS" [expr {$farad * 1e15}] \
        [expr {$siemens * 1e3}] [expr {$direct * 1e15}] [expr {$conductance * 1e3}]]
    list [femto [dict get $parts ground]] [femto [dict get $parts partner]] [femto [dict get $parts other]] \
        [expr {[lindex [dict get $parts junction] 0] > 0}] [expr {abs($farad - $direct) < 0.001 * $direct}] \
        [expr {abs($siemens - $conductance) < 0.001 * $conductance}]
} -result {{40.00 0.0000} {40.00 0.0000} {5.00 0.0000} 1 1 1}

# The built modulator's extraction: the split's sum against node_deck at tt, 27 C, full code on the I path
test budget-node-2 {the extracted modulator's split against the direct measurement} -body {
    set sizing [interp create -safe]
    interp eval $sizing [read_text [file join $root build xband design sizing.tcl]]
    set modulator [dict get [interp eval $sizing {set sizing}] modulator]
    interp delete $sizing
    set point [lindex [gomid::modulator::points $spec] 1]
    set folder [makeDirectory budget_extracted]
    set budgets [gomid::budget::measure $spec $modulator $point \
        [dict create extraction [read_text [file join $root build xband extract vector_modulator.spice]]] vector_modulator \
        [read_text [file join $root build xband cells cap_bank.spice]] $folder [file join $root build xband models spiral.inc]]
    set budget [dict get $budgets extraction]
    lassign [dict get $budget total] farad siemens
    lassign [dict get $budget direct] direct conductance
    puts [format "    extracted node: split %.1f fF and %.3f mS, direct %.1f fF and %.3f mS" [expr {$farad * 1e15}] \
        [expr {$siemens * 1e3}] [expr {$direct * 1e15}] [expr {$conductance * 1e3}]]
    list [expr {abs($farad - $direct) < 0.001 * $direct}] [expr {abs($siemens - $conductance) < 0.001 * $conductance}]
} -result {1 1}

gomid::ngspice::root $saved_root
cleanupTests
