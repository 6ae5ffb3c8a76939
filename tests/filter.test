# Filter sizing

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set saved_root $gomid::ngspice::buildRoot
gomid::ngspice::root [file join $root build tests filter]
set spec [gomid::spec::read [file join $root specs xband.tcl]]
set sizing [gomid::filter::size $spec]
puts [gomid::filter::describe $sizing]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# RC spread

# By hand at typ and 27 C: 260 ohm/sq x l/(w + 0.006) + 2 x 35 ohm um / w, and 1.5 fF/um2 x side^2 + 0.04 fF/um x 4 side
test filter-spread-1 {ngspice R and C of the sized parts at typ and 27 C against the hand values} -body {
    set values [gomid::filter::corner_values $spec {{4.0 1.27}} {12.0} 10e9]
    set ohm [lindex [dict get $values typ 27 ohm] 0]
    set farad [lindex [dict get $values typ 27 farad] 0]
    set hand_ohm [gomid::filter::resistor_value 4.0 1.27 260.0]
    set hand_farad [gomid::filter::capacitor_value 12.0 1.5e-15]
    puts [format "    rppd 4 x 1.27 um: %.3f ohm by ngspice, %.3f by hand; cmim 12 um: %.2f fF by ngspice, %.2f by hand" \
        $ohm $hand_ohm [expr {$farad * 1e15}] [expr {$hand_farad * 1e15}]]
    list [near $ohm $hand_ohm 0.005] [near $farad $hand_farad 0.01]
} -result {1 1}

# The contact ends (17.5 ohm at w 4 um) follow neither the sheet corner nor its temperature coefficient, so at wcs the
# resistor rises by 286/260 on its sheet part only: 1.0750 at l 0.81 um, where the sheet alone says 1.1000
test filter-spread-2 {the resistor's wcs corner moves the sheet part only, as ngspice gives it} -body {
    set values [gomid::filter::corner_values $spec {{4.0 0.81}} {12.0} 10e9]
    set ratio [expr {[lindex [dict get $values wcs 27 ohm] 0] / [lindex [dict get $values typ 27 ohm] 0]}]
    set sheet [expr {260.0 * 0.81 / 4.006}]
    set hand [expr {($sheet * 286.0 / 260.0 + 17.5) / ($sheet + 17.5)}]
    puts [format "    rppd 4 x 0.81 um at wcs over typ: %.4f by ngspice, %.4f by hand with fixed ends, 1.1000 by the sheet alone" $ratio $hand]
    list [near $ratio $hand 0.003] [expr {abs($ratio - 1.1) > 0.01}]
} -result {1 1}

# A made-up table: R 100 at typ and 27 C, C 1; the extremes are R 110 with C 1.05 and R 90 with C 0.92
proc made_values {order} {
    set values {}
    foreach section {typ wcs bcs} ohm {100 110 90} farad {1.0 1.05 0.92} {
        foreach temperature {-40 27 125} {
            dict set values $section $temperature [dict create ohm [list $ohm] farad [list $farad]]
        }
    }
    if {$order eq "reversed"} {
        dict set values wcs 125 ohm {90}
        dict set values bcs 125 ohm {110}
    }
    return $values
}

test filter-range-1 {the RC range takes the least and the greatest over corners and temperatures} -body {
    lassign [gomid::filter::rc_range $spec [made_values plain] 0 0 0.0] low high
    format "%.4f %.4f" $low $high
} -result {0.8280 1.1550}

test filter-range-2 {the same extremes found in another place} -body {
    lassign [gomid::filter::rc_range $spec [made_values reversed] 0 0 0.0] low high
    format "%.4f %.4f" $low $high
} -result {0.8280 1.1550}

# By hand: 10 ohm of wiring in series, (110 + 10) x 1.05 / 110 and (90 + 10) x 0.92 / 110
test filter-range-3 {wiring in series compresses the spread} -body {
    lassign [gomid::filter::rc_range $spec [made_values plain] 0 0 10.0] low high
    format "%.4f %.4f" $low $high
} -result {0.8364 1.1455}

# Model

test filter-solve-1 {the complex solver against a system solved by hand} -body {
    set x [gomid::filter::solve {{{2 0} {0 1}} {{0 -1} {3 0}}} {{1 0} {0 0}}]
    lmap number [concat {*}$x] {format %.4f $number}
} -result {0.6000 0.0000 0.0000 0.2000}

test filter-solve-2 {a singular network fails} -body {
    gomid::filter::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*singular*}

# Equation (1) of the reference paper with z = sL and no node capacitance, against its own form written out
test filter-equation1-1 {equation (1) for a lossless L equals the paper's form} -body {
    set r 70.0
    set c 300e-15
    set l 1.6e-9
    set w [expr {2.0 * acos(-1) * 10e9}]
    set h [gomid::filter::equation1 $r $c [list 0.0 [expr {$w * $l}]] 0.0 10e9]
    set paper [gomid::filter::cdiv [list [expr {$w * $w * $l * $r * $c}] [expr {$w * $l}]] \
        [list [expr {2.0 * $r - $w * $w * $l * $c * $r}] [expr {$w * $l}]]]
    format "%.6f %.6f" [expr {[lindex $h 0] - [lindex $paper 0]}] [expr {[lindex $h 1] - [lindex $paper 1]}]
} -result {0.000000 0.000000}

# The spiral's series R lowers the response of equation (1) below the lossless one
test filter-equation1-2 {a lossy spiral lowers the peak of equation (1)} -body {
    set w [expr {2.0 * acos(-1) * 10e9}]
    set lossless [gomid::filter::equation1 100.0 215e-15 [list 0.0 [expr {$w * 1.9e-9}]] 0.0 10e9]
    set lossy [gomid::filter::equation1 100.0 215e-15 [list 11.9 [expr {$w * 1.9e-9}]] 0.0 10e9]
    expr {[gomid::filter::cabs $lossy] < [gomid::filter::cabs $lossless]}
} -result 1

# Stage resistance

proc row {ohm slow} {
    dict create ohm $ohm s21_slow $slow
}

test filter-choose-1 {the least resistance that meets the gain budget, rows in rising order} -body {
    gomid::filter::choose [list [row 70 -4.6] [row 100 -2.8] [row 140 -1.5]]
} -result {100 {the least stage resistance with S21 of -3.00 dB or more at the slow corner}}

test filter-choose-2 {the same choice with the rows in falling order} -body {
    lindex [gomid::filter::choose [list [row 140 -1.5] [row 100 -2.8] [row 70 -4.6]]] 0
} -result 100

test filter-choose-3 {a row exactly at the budget meets it, one just under does not} -body {
    list [lindex [gomid::filter::choose [list [row 90 -3.0] [row 100 -2.0]]] 0] \
        [lindex [gomid::filter::choose [list [row 90 -3.001] [row 100 -2.0]]] 0]
} -result {90 100}

test filter-choose-4 {with no row at the budget the most S21 is taken, in either order} -body {
    list [lindex [gomid::filter::choose [list [row 70 -5.0] [row 140 -3.5]]] 0] \
        [lindex [gomid::filter::choose [list [row 140 -3.5] [row 70 -5.0]]] 0] \
        [string match {no stage resistance*} [lindex [gomid::filter::choose [list [row 70 -5.0]]] 1]]
} -result {140 140 1}

test filter-study-1 {S21 and S11 improve and the error per fF grows with the stage resistance} -body {
    set rows [dict get $sizing study]
    set rising 1
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {[dict get $b s21_tt] <= [dict get $a s21_tt] || [dict get $b sensitivity] <= [dict get $a sensitivity]} {
            set rising 0
        }
    }
    set rising
} -result 1

# Sizing

test filter-size-1 {the sizing is deterministic} -body {
    string equal [gomid::filter::size $spec] $sizing
} -result 1

test filter-size-2 {resistors meet the stage resistance and capacitors their poles} -body {
    set errors {}
    set ohm [dict get $sizing stage_resistance]
    foreach stage {stage1 stage2} {
        set r [dict get $sizing $stage r ohm]
        set farad [dict get $sizing $stage c farad]
        set pole [dict get $sizing $stage pole]
        lappend errors [near $r $ohm 0.01]
        lappend errors [near [expr {1.0 / (2.0 * acos(-1) * $r * $farad)}] $pole 0.01]
    }
    set errors
} -result {1 1 1 1}

test filter-size-3 {the low pole comes first} -body {
    expr {[dict get $sizing stage1 pole] < [dict get $sizing stage2 pole]}
} -result 1

test filter-size-4 {the spiral resonates the output node at the band centre} -body {
    format %.2f [expr {[dict get $sizing spiral resonance] / [dict get $sizing centre]}]
} -result {1.00}

test filter-size-5 {the spiral is never drawn below the PCell's own floor} -body {
    set spiral [dict get $sizing spiral]
    expr {[dict get $spiral d] >= [dict get $spiral min_d]}
} -result 1

# By hand: 40 fF more on each output needs L x C0/(C0 + 40 fF), C0 holding the load, and 6 ohm of wiring leaves 94
# ohm to the rppd
test filter-size-6 {extracted wiring shortens the rppd and detunes the spiral target} -body {
    set parasitics [dict create node 40e-15 wire [dict create r1 6.0 r2 6.0 c1 0.0 c2 0.0]]
    set poles [dict get $sizing poles]
    set plain [gomid::filter::design $spec 100.0 $poles [gomid::filter::no_parasitics]]
    set wired [gomid::filter::design $spec 100.0 $poles $parasitics]
    set node [expr {[dict get $plain stage2 c farad] + [dict get $spec filter_load] + [dict get $plain spiral c_end]}]
    set expected [expr {[dict get $plain spiral target] * $node / ($node + 40e-15)}]
    list [near [dict get $wired stage1 r ohm] 94.0 0.01] [near [dict get $wired spiral target] $expected 0.03] \
        [near [dict get $wired stage1 c farad] [dict get $plain stage1 c farad] 0.01]
} -result {1 1 1}

test filter-q-1 {a stated spiral Q above what the metal allows stops the sizing and names the key} -body {
    gomid::filter::size [gomid::spec::read [file join $root tests cases filter q_above_metal.tcl]]
} -returnCodes error -match glob -result {*spiral_q*}

test filter-resistor-1 {rppd length and value are inverse, heads included} -body {
    set length [gomid::filter::resistor_length 70.0 4.0 260.0]
    format "%.3f %.2f" $length [gomid::filter::resistor_value 4.0 $length 260.0]
} -result {0.810 70.07}

# By hand: 10 um square, 1.5 fF/um2 x 100 + 0.04 fF/um x 40 = 151.6 fF, as an ngspice run of the kit's cmim gave
test filter-capacitor-1 {cmim value by hand} -body {
    format %.2f [expr {[gomid::filter::capacitor_value 10.0 1.5e-15] * 1e15}]
} -result {151.60}

test filter-capacitor-2 {a capacitor under the kit's smallest fails} -body {
    gomid::filter::capacitor_side 1e-15 1.5e-15
} -returnCodes error -match glob -result {*under the kit's smallest}

test filter-resistor-2 {a resistor under the kit's shortest fails} -body {
    gomid::filter::resistor_length 20.0 4.0 260.0
} -returnCodes error -match glob -result {*shorter than the kit's 0.5 um}

test filter-library-1 {a corner library without the parameter fails} -body {
    gomid::filter::lib_param [file join $root tests cases filter corner_missing.lib] res_typ rsh_rppd
} -returnCodes error -match glob -result {no rsh_rppd in section res_typ*}

test filter-library-2 {a missing corner library fails} -body {
    gomid::filter::lib_param [file join $root tests cases filter no_such.lib] res_typ rsh_rppd
} -returnCodes error -match glob -result {*is not readable}

# Poles

test filter-error-1 {equal poles at the test frequency give exact quadrature} -body {
    format %.6f [gomid::filter::quadrature_error 10e9 10e9 10e9]
} -result {0.000000}

# By hand: with the second pole far away, one stage alone, 2 atan(f/f1) - 90 = 100 - 90 at f = f1 tan(50 deg)
test filter-error-2 {one stage off its pole} -body {
    set f [expr {10e9 * tan(50.0 * acos(-1) / 180.0)}]
    format %.4f [gomid::filter::quadrature_error $f 10e9 1e30]
} -result {10.0000}

test filter-error-3 {one stage below its pole errs the other way by the same amount} -body {
    set f [expr {10e9 * tan(40.0 * acos(-1) / 180.0)}]
    format %.4f [gomid::filter::quadrature_error $f 10e9 1e30]
} -result {10.0000}

# The plan's figure: 2.44 deg with poles near 7.25 and 13 GHz over a band stretched to 6.4 to 14.8 GHz
test filter-stagger-1 {staggered poles over the stretched band} -body {
    set poles [gomid::filter::stagger 6.4178e9 14.8177e9]
    format "%.2f %.2f %.2f" [dict get $poles error] [expr {[dict get $poles f1] / 1e9}] [expr {[dict get $poles f2] / 1e9}]
} -result {2.44 7.27 13.08}

# Equal stages at the band centre reach 4.9 deg; both at the low pole, as the equal_stages fault leaves them, 13.3 deg
test filter-stagger-2 {equal stages are worse than staggered ones} -body {
    set centre [expr {sqrt(6.4178e9 * 14.8177e9)}]
    list [format %.1f [gomid::filter::worst_error 6.4178e9 14.8177e9 $centre $centre]] \
        [format %.1f [gomid::filter::worst_error 6.4178e9 14.8177e9 7.27e9 7.27e9]]
} -result {4.9 13.3}

test filter-describe-1 {the sizing says what it chose and why} -body {
    set text [gomid::filter::describe $sizing]
    list [regexp "stage resistance [format %.0f [dict get $sizing stage_resistance]] ohm" $text] [regexp {stretched to 6\.[5-7]\d to 14\.[2-4]\d GHz} $text] [regexp {inductor3} $text] \
        [regexp {model at slow} $text]
} -result {1 1 1 1}

# Extracted parasitics

# The schematic netlist with one part moved onto wire nodes, and lines added before its end
proc wired_netlist {sizing rename extra} {
    set text [gomid::netlist::quad_filter $sizing test]
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        foreach {device pins} $rename {
            if {[lindex $line 0] eq $device} {
                set line [lreplace $line 1 2 {*}$pins]
            }
        }
        if {[string match .ends* $line]} {
            lappend lines {*}$extra
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

proc write_case {name text} {
    return [tcltest::makeFile [string trimright $text \n] $name]
}

# By hand: XR1A reaches inp through 2 ohm and a0 through 3 ohm, the other three R1 have none, so 5/4 ohm
test filter-wiring-1 {series wiring R from a hand-made network} -body {
    set path [write_case wired.spice [wired_netlist $sizing {XR1A {inp_t1 a0_t1}} {"R1 inp_t1 inp 2.0" "R2 a0_t1 a0 3.0"}]]
    set wire [gomid::filter::wiring $path]
    lmap kind {r1 r2 c1 c2} {format %.4f [dict get $wire $kind]}
} -result {1.2500 0.0000 0.0000 0.0000}

# By hand: the C2 of phase 1 reaches qp through 1 + 4 ohm or through 6 ohm, the least is 5
test filter-wiring-2 {the least of two wire paths counts} -body {
    set path [write_case parallel.spice [wired_netlist $sizing {XC2B {qp_t1 a0}} {"R1 qp_t1 qp_n1 1.0" "R2 qp_n1 qp 4.0" "R3 qp_t1 qp 6.0"}]]
    format %.4f [dict get [gomid::filter::wiring $path] c2]
} -result {1.2500}

test filter-wiring-3 {the same paths written in the other order} -body {
    set path [write_case parallel2.spice [wired_netlist $sizing {XC2B {qp_t1 a0}} {"R3 qp_t1 qp 6.0" "R2 qp_n1 qp 4.0" "R1 qp_t1 qp_n1 1.0"}]]
    format %.4f [dict get [gomid::filter::wiring $path] c2]
} -result {1.2500}

test filter-wiring-4 {a garbled resistor fails} -body {
    gomid::filter::wiring [write_case garbled.spice [wired_netlist $sizing {} {"R1 ip ip_t1 ohm"}]]
} -returnCodes error -match glob -result {*cannot read 'R1 ip ip_t1 ohm'*}

test filter-wiring-5 {a netlist short of the filter's 16 parts fails} -body {
    set text [wired_netlist $sizing {} {}]
    regsub -line {^XC2D .*\n} $text {} text
    gomid::filter::wiring [write_case short.spice $text]
} -returnCodes error -match glob -result {*15 rppd and cmim devices*}

test filter-wiring-6 {a missing netlist fails} -body {
    gomid::filter::wiring [file join [tcltest::temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {*cannot be read*}

test filter-wiring-7 {a part whose wire node reaches nothing fails} -body {
    gomid::filter::wiring [write_case island.spice [wired_netlist $sizing {XR2C {a2 in_t4}} {"R1 in_t4 in_n9 1.0"}]]
} -returnCodes error -match glob -result {*reaches no other device*}

# Known capacitors: 10 fF more on ip and 7 fF more on inp, per side, must read as that within 0.05 fF
test filter-nodes-1 {wiring capacitance of a netlist with known capacitors added} -body {
    set folder [file join [gomid::ngspice::root] .. filter_nodes]
    file mkdir $folder
    lassign [dict get $spec spiral_q] q qfrequency qtemp
    set model [gomid::spiral::write_model [file join $folder spiral.inc] $q $qfrequency $qtemp test]
    set path [write_case known.spice [wired_netlist $sizing {} {"Cknown ip vss 10f" "Cinput inp vss 7f"}]]
    set added [gomid::filter::node_capacitance $spec $sizing $path $model]
    puts "    added: [lmap value [concat [dict get $added outputs] [dict get $added inputs]] {format %.3f [expr {$value * 1e15}]}] fF"
    lmap value [concat [dict get $added outputs] [dict get $added inputs]] expected {10 0 0 0 7 0} {
        expr {abs($value * 1e15 - $expected) <= 0.05}
    }
} -result {1 1 1 1 1 1}

test filter-contact-1 {the rppd model's own contact share at w 4 um, 4.5 ohm um / 4 um} -body {
    format %.4f [gomid::filter::contact_share $spec 4.0]
} -result {1.1250}

gomid::ngspice::root $saved_root
cleanupTests
