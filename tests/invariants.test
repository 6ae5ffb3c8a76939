# Filter invariants against ngspice

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set spec [gomid::spec::read [file join $root specs xband.tcl]]
set sizing [gomid::filter::size $spec]
set folder [file normalize [file join [gomid::ngspice::root] .. tests invariants]]
file mkdir $folder
lassign [dict get $spec spiral_q] q qfrequency qtemp
set model [gomid::spiral::write_model [file join $folder spiral.inc] $q $qfrequency $qtemp test]
set netlist [gomid::netlist::quad_filter $sizing test]

# Equation (1) at f with a lossless L, and with the spiral model's own impedance and end capacitance
proc lossless {r c l f} {
    gomid::filter::equation1 $r $c [list 0.0 [expr {2.0 * acos(-1) * $f * $l}]] 0.0 $f
}

proc with_model {r c spiral f} {
    gomid::filter::equation1 $r $c [gomid::filter::spiral_impedance $spiral $f] [dict get $spiral c_end] $f
}

# Largest magnitude (dB) and phase (deg) difference between a wrdata table of h and a model
proc compare_table {path model} {
    set table [gomid::ngspice::read_table $path]
    set worst_db 0.0
    set worst_deg 0.0
    foreach row $table {
        lassign $row f re im
        set expected [{*}$model $f]
        set ratio [gomid::filter::cdiv [list $re $im] $expected]
        set db [expr {abs(20.0 * log10(hypot([lindex $ratio 0], [lindex $ratio 1])))}]
        set deg [expr {abs([gomid::measure::wrap [expr {[gomid::filter::carg $ratio] * 180.0 / acos(-1)}]])}]
        set worst_db [expr {max($worst_db, $db)}]
        set worst_deg [expr {max($worst_deg, $deg)}]
    }
    return [list $worst_db $worst_deg]
}

# One stage of the filter with a spiral across each output pair, ideal or of kit devices
proc one_stage {kind sizing model} {
    set r [dict get $sizing stage1 r]
    set c [dict get $sizing stage1 c]
    set spiral [dict get $sizing spiral]
    set lines [list "* invariant 1, one-stage filter with shunt L, $kind" \
        ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".include $model" \
        "Vp inp 0 dc 0 ac 1" "Vn inn 0 dc 0 ac 1 180"]
    set inputs {inp inp inn inn}
    foreach k {0 1 2 3} {
        set previous [lindex $inputs [expr {($k + 3) % 4}]]
        if {$kind eq "ideal"} {
            lappend lines "R$k [lindex $inputs $k] a$k [dict get $r ohm]"
            lappend lines "C$k a$k $previous [dict get $c farad]"
        } else {
            lappend lines "XR$k [lindex $inputs $k] a$k 0 rppd w=[dict get $r w_um]u l=[dict get $r l_um]u b=0"
            lappend lines "XC$k a$k $previous cap_cmim w=[dict get $c w_um]u l=[dict get $c l_um]u"
        }
    }
    if {$kind ne "kit"} {
        lappend lines "L0 a0 a2 [dict get $spiral inductance]" "L1 a1 a3 [dict get $spiral inductance]"
    } else {
        set geometry "w=[dict get $spiral w]u s=[dict get $spiral s]u d=[dict get $spiral d]u nr_r=[dict get $spiral nr_r]"
        lappend lines "XL0 a0 0 a2 0 inductor3 $geometry" "XL1 a1 0 a3 0 inductor3 $geometry"
    }
    lappend lines ".control" "ac lin 41 8e9 12e9" "let h = v(a0) / v(inp)" \
        "set wr_singlescale" "wrdata one_stage.txt h" ".endc" ".end"
    return [join $lines \n]
}

# The whole filter in the bench's set-up at tt, with extra cards and its own analysis
proc filter_bench {title netlist model extra control} {
    set lines [list "* $title" \
        ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".include $model" $netlist \
        "Xdut inp inn ip qp in qn bias bias 0 quad_filter" \
        "Vsrcp srcp 0 dc 0.6 ac 0.5" "Vsrcn srcn 0 dc 0.6 ac 0.5 180" \
        "Rsrcp srcp inp 50" "Rsrcn srcn inn 50" "Vbias bias 0 dc 0.6" \
        {*}[lmap node {ip qp in qn} {format "C$node $node 0 %s" [dict get $::spec filter_load]}] {*}$extra \
        ".control" "ac lin 41 8e9 12e9" {*}$control ".endc" ".end"]
    return [join $lines \n]
}

# With or without its spirals
proc two_stage {kind netlist model} {
    if {$kind eq "conventional"} {
        regsub -all -line {^XL[IQ] .*\n} $netlist {} netlist
    }
    filter_bench "invariant 2, two-stage filter, $kind" $netlist $model {} \
        {"let h = (v(qp) - v(qn)) / (v(ip) - v(in))" "let vi = v(ip) - v(in)" "set wr_singlescale" "wrdata two_stage.txt h vi"}
}

# With extra capacitance on the I+ output alone
proc unequal_load {netlist model extra} {
    filter_bench "I-versus-Q load sensitivity, $extra more on ip" $netlist $model [list "Cextra ip 0 $extra"] \
        {"let vi = v(ip) - v(in)" "let vq = v(qp) - v(qn)" "set wr_singlescale" "set wr_vecnames" "wrdata filter_iq.txt vi vq"}
}

# The sized filter in the bench's set-up, for the sizing's own model figures
proc model_check {netlist model} {
    filter_bench "model figures against ngspice, sized filter at tt" $netlist $model {} \
        {"let vi = v(ip) - v(in)" "let vq = v(qp) - v(qn)" "let vin = v(inp) - v(inn)" "let iin = (v(srcp) - v(inp)) / 50" \
        "let vs = v(srcp) - v(srcn)" "set wr_singlescale" "wrdata model.txt vi vq vin iin vs"}
}

set model1 [list lossless [dict get $sizing stage1 r ohm] [dict get $sizing stage1 c farad] \
    [dict get $sizing spiral inductance]]
set model2 [list with_model [dict get $sizing stage1 r ohm] [dict get $sizing stage1 c farad] [dict get $sizing spiral]]
set results [gomid::ngspice::run [list \
    [dict create name invariants/one_stage_ideal deck [one_stage ideal $sizing $model] outputs one_stage.txt] \
    [dict create name invariants/one_stage_kit deck [one_stage kit $sizing $model] outputs one_stage.txt] \
    [dict create name invariants/one_stage_kit_rc deck [one_stage kit_rc $sizing $model] outputs one_stage.txt] \
    [dict create name invariants/two_stage_boosted deck [two_stage boosted $netlist $model] outputs two_stage.txt] \
    [dict create name invariants/two_stage_conventional deck [two_stage conventional $netlist $model] outputs two_stage.txt] \
    [dict create name invariants/load_balanced deck [unequal_load $netlist $model 1e-18]] \
    [dict create name invariants/load_5ff deck [unequal_load $netlist $model 5f]] \
    [dict create name invariants/model_check deck [model_check $netlist $model] outputs model.txt]]]

test invariant-1-ideal {equation (1) against an AC run, ideal R, C and L: 0.2 dB and 1 deg} -body {
    lassign [compare_table [dict get $results invariants/one_stage_ideal outputs one_stage.txt] $model1] db deg
    puts [format "    one stage, ideal: %.4f dB, %.4f deg" $db $deg]
    list [expr {$db <= 0.2}] [expr {$deg <= 1.0}]
} -result {1 1}

test invariant-1-kit {equation (1) against an AC run, kit devices and the spiral model: 0.2 dB and 1 deg} -body {
    lassign [compare_table [dict get $results invariants/one_stage_kit outputs one_stage.txt] $model1] db deg
    puts [format "    one stage, kit devices: %.4f dB, %.4f deg" $db $deg]
    list [expr {$db <= 0.2}] [expr {$deg <= 1.0}]
} -result {1 1}

test invariant-2 {equation (2): the boosted filter keeps the conventional I/Q phase within 0.5 deg} -body {
    set boosted [gomid::ngspice::read_table [dict get $results invariants/two_stage_boosted outputs two_stage.txt]]
    set conventional [gomid::ngspice::read_table [dict get $results invariants/two_stage_conventional outputs two_stage.txt]]
    set worst 0.0
    set boost -Inf
    foreach a $boosted b $conventional {
        set ratio [gomid::filter::cdiv [lrange $a 1 2] [lrange $b 1 2]]
        set worst [expr {max($worst, abs([gomid::filter::carg $ratio] * 180.0 / acos(-1)))}]
        set gain [expr {20.0 * log10(hypot([lindex $a 3], [lindex $a 4]) / hypot([lindex $b 3], [lindex $b 4]))}]
        set boost [expr {max($boost, $gain)}]
    }
    puts [format "    boosted against conventional: %.4f deg apart, I boosted by up to %.2f dB" $worst $boost]

    # The spirals must change the gain, or the two runs compared the same circuit
    list [expr {$worst <= 0.5}] [expr {$boost > 1.0}]
} -result {1 1}

# Where the kit's case departs: the kit's rppd and cmim with an ideal L
test invariant-1-kit-rc {equation (1) against an AC run, kit rppd and cmim with an ideal L: 0.2 dB and 1 deg} -body {
    lassign [compare_table [dict get $results invariants/one_stage_kit_rc outputs one_stage.txt] $model1] db deg
    puts [format "    one stage, kit rppd and cmim, ideal L: %.4f dB, %.4f deg" $db $deg]
    list [expr {$db <= 0.2}] [expr {$deg <= 1.0}]
} -result {1 1}

test invariant-1-model {equation (1) with the spiral model's impedance and end capacitance against the kit run: 0.2 dB and 1 deg} -body {
    lassign [compare_table [dict get $results invariants/one_stage_kit outputs one_stage.txt] $model2] db deg
    puts [format "    one stage, kit devices, equation (1) with the spiral model: %.4f dB, %.4f deg" $db $deg]
    list [expr {$db <= 0.2}] [expr {$deg <= 1.0}]
} -result {1 1}

# Second simulation of the sizing's model: S21 at 10 GHz, the worst S11 and I/Q phase error over the band at tt
test filter-model-1 {the sizing's model figures against ngspice on the sized filter} -body {
    set table [gomid::ngspice::read_table [dict get $results invariants/model_check outputs model.txt]]
    set s11 -Inf
    set phase 0.0
    foreach row $table {
        lassign $row f ire iim qre qim vre vim cre cim sre sim
        set zin [gomid::filter::cdiv [list $vre $vim] [list $cre $cim]]
        set gamma [gomid::filter::cdiv [gomid::filter::csub $zin {100.0 0.0}] [gomid::filter::cadd $zin {100.0 0.0}]]
        set s11 [expr {max($s11, 20.0 * log10([gomid::filter::cabs $gamma]))}]
        set relative [expr {([gomid::filter::carg [list $qre $qim]] - [gomid::filter::carg [list $ire $iim]]) * 180.0 / acos(-1)}]
        set phase [expr {max($phase, abs([gomid::measure::wrap [expr {$relative - 90.0}]]))}]
        if {abs($f - 10e9) < 1.0} {
            set s21 [expr {20.0 * log10(2.0 * hypot($ire, $iim) / hypot($sre, $sim))}]
        }
    }
    set predicted [dict get $sizing predicted tt]
    puts [format "    S21 at 10 GHz %.3f dB (model %.3f), S11 %.3f dB (model %.3f), I/Q %.3f deg (model %.3f)" \
        $s21 [dict get $predicted s21_middle_db] $s11 [dict get $predicted s11_db] $phase [dict get $predicted phase_error]]
    list [expr {abs($s21 - [dict get $predicted s21_middle_db]) <= 0.3}] [expr {abs($s11 - [dict get $predicted s11_db]) <= 0.5}] \
        [expr {abs($phase - [dict get $predicted phase_error]) <= 0.3}]
} -result {1 1 1}

# The printed boost comes from the model with and without the spirals; ngspice gives it from the same pair of runs
test filter-boost-1 {the model's boost at 10 GHz against the boosted and conventional runs: 0.2 dB} -body {
    set network [gomid::filter::network_of $spec $sizing [dict get $sizing parasitics] {1.0 1.0} 27.0 1]
    set plain [gomid::filter::network_of $spec $sizing [dict get $sizing parasitics] {1.0 1.0} 27.0 0]
    set model [expr {20.0 * log10([gomid::filter::cabs [dict get [gomid::filter::response $network 10e9] vi]]
        / [gomid::filter::cabs [dict get [gomid::filter::response $plain 10e9] vi]])}]
    foreach a [gomid::ngspice::read_table [dict get $results invariants/two_stage_boosted outputs two_stage.txt]] \
            b [gomid::ngspice::read_table [dict get $results invariants/two_stage_conventional outputs two_stage.txt]] {
        if {abs([lindex $a 0] - 10e9) < 1.0} {
            set measured [expr {20.0 * log10(hypot([lindex $a 3], [lindex $a 4]) / hypot([lindex $b 3], [lindex $b 4]))}]
        }
    }
    puts [format "    boost at 10 GHz: %.3f dB by ngspice, %.3f dB by the model" $measured $model]
    expr {abs($measured - $model) <= 0.2}
} -result 1

# The first review saw 0.39 deg per fF of I-versus-Q load at 100 ohm; the study's model must agree with ngspice
test filter-load-study {I-versus-Q load sensitivity at tt, 5 fF more on I+} -body {
    set table [file join [dict get $results invariants/load_balanced folder] filter_iq.txt]
    set balanced [dict get [gomid::measure::iq_balance [gomid::measure::read_iq $table] 8e9 12e9] phase_error_deg]
    set table [file join [dict get $results invariants/load_5ff folder] filter_iq.txt]
    set loaded [dict get [gomid::measure::iq_balance [gomid::measure::read_iq $table] 8e9 12e9] phase_error_deg]
    set slope [expr {($loaded - $balanced) / 5.0}]
    set ohm [dict get $sizing stage_resistance]
    set row [lindex [dict get $sizing study] [lsearch -exact [lmap row [dict get $sizing study] {dict get $row ohm}] $ohm]]
    set model [dict get $row sensitivity]
    puts [format "    quadrature error %.3f deg balanced, %.3f deg with 5 fF on I+: %.3f deg/fF (the study's model at %.0f ohm: %.3f)" \
        $balanced $loaded $slope $ohm $model]
    list [expr {$slope > 0.0 && $slope < 0.39}] [expr {abs($slope / $model - 1.0) <= 0.15}]
} -result {1 1}

cleanupTests
