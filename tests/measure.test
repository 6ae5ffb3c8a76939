# Filter bench measurements

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join $root lib]]
}
package require gomid
set cases [file join $root tests cases measure]

# A row of frequency, VI and VQ, with VQ given by magnitude and angle (deg) against VI = 1
proc iq_row {f magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list $f 1.0 0.0 [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# A row of frequency, VIN = 1 V and the IIN that gives the differential impedance re + j im
proc z_row {f re im} {
    set squared [expr {$re * $re + $im * $im}]
    return [list $f 1.0 0.0 [expr {$re / $squared}] [expr {-$im / $squared}]]
}

proc loss {rows {low 8e9} {high 12e9} {port 50}} {
    return [format %.4f [dict get [gomid::measure::return_loss $rows $low $high $port] return_loss_db]]
}

proc gain {rows {low 8e9} {high 12e9}} {
    return [format %.4f [dict get [gomid::measure::mid_gain $rows $low $high] gain_db]]
}

# Quadrature balance

# By hand: VQ/VI = 1.1 at 93 deg, so 3 deg and 20 log10(1.1) = 0.8279 dB
test measure-known-1 {hand-computed row} -body {
    set row {10e9 1.0 0.0 -0.057569552 1.098492488}
    set result [gomid::measure::iq_balance [list $row] 8e9 12e9]
    format "%.4f %.4f" [dict get $result phase_error_deg] [dict get $result amplitude_error_db]
} -result {3.0000 0.8279}

test measure-known-2 {the same row read from the bench's table} -body {
    set result [gomid::measure::iq_balance [gomid::measure::read_iq [file join $cases ac_known.txt]] 8e9 12e9]
    format "%.4f %.4f" [dict get $result phase_error_deg] [dict get $result amplitude_error_db]
} -result {3.0000 0.8279}

test measure-known-3 {a table of VI and VQ alone is read too} -body {
    set result [gomid::measure::iq_balance [gomid::measure::read_iq [file join $cases iq_only.txt]] 8e9 12e9]
    format "%.4f %.4f" [dict get $result phase_error_deg] [dict get $result amplitude_error_db]
} -result {3.0000 0.8279}

test measure-sense-1 {Q lagging I by 90 deg is a 180 deg error, not a pass} -body {
    set result [gomid::measure::iq_balance [list [iq_row 10e9 1.0 -90.0]] 8e9 12e9]
    format %.3f [dict get $result phase_error_deg]
} -result {180.000}

test measure-worst-1 {worst phase, larger error last} -body {
    set rows [list [iq_row 8e9 1.0 92.0] [iq_row 12e9 1.0 85.0]]
    set result [gomid::measure::iq_balance $rows 8e9 12e9]
    list [format %.3f [dict get $result phase_error_deg]] [dict get $result phase_at]
} -result {5.000 12e9}

test measure-worst-2 {worst phase, larger error first} -body {
    set rows [list [iq_row 8e9 1.0 85.0] [iq_row 12e9 1.0 92.0]]
    set result [gomid::measure::iq_balance $rows 8e9 12e9]
    list [format %.3f [dict get $result phase_error_deg]] [dict get $result phase_at]
} -result {5.000 8e9}

test measure-worst-3 {worst amplitude in both orders, below and above unity} -body {
    set low [gomid::measure::iq_balance [list [iq_row 8e9 0.8 90.0] [iq_row 12e9 1.1 90.0]] 8e9 12e9]
    set high [gomid::measure::iq_balance [list [iq_row 8e9 1.1 90.0] [iq_row 12e9 0.8 90.0]] 8e9 12e9]
    list [format %.4f [dict get $low amplitude_error_db]] [format %.4f [dict get $high amplitude_error_db]]
} -result {1.9382 1.9382}

test measure-edge-1 {a point just past the upper band edge is left out} -body {
    set rows [list [iq_row 10e9 1.0 91.0] [iq_row 12.001e9 1.0 120.0]]
    format %.3f [dict get [gomid::measure::iq_balance $rows 8e9 12e9] phase_error_deg]
} -result {1.000}

test measure-edge-2 {a point just below the lower band edge is left out} -body {
    set rows [list [iq_row 7.999e9 1.0 60.0] [iq_row 10e9 1.0 91.0]]
    format %.3f [dict get [gomid::measure::iq_balance $rows 8e9 12e9] phase_error_deg]
} -result {1.000}

test measure-edge-3 {points on both band edges count} -body {
    set rows [list [iq_row 8e9 1.0 96.0] [iq_row 12e9 1.0 83.0]]
    format %.3f [dict get [gomid::measure::iq_balance $rows 8e9 12e9] phase_error_deg]
} -result {7.000}

test measure-limit-1 {an error just past the 4 deg row is reported past it, unrounded} -body {
    set result [gomid::measure::iq_balance [list [iq_row 10e9 1.0 94.01]] 8e9 12e9]
    expr {[dict get $result phase_error_deg] > 4.0}
} -result 1

test measure-limit-2 {an amplitude error just past the 1 dB row is reported past it} -body {
    set result [gomid::measure::iq_balance [list [iq_row 10e9 [expr {pow(10, 1.001 / 20)}] 90.0]] 8e9 12e9]
    expr {[dict get $result amplitude_error_db] > 1.0}
} -result 1

test measure-wrap-1 {angles wrap into (-180, 180]} -body {
    list [gomid::measure::wrap 190.0] [gomid::measure::wrap -180.0] [gomid::measure::wrap 180.0] [gomid::measure::wrap 540.0]
} -result {-170.0 180.0 180.0 180.0}

test measure-bad-6 {no point in the band fails} -body {
    gomid::measure::iq_balance [list [iq_row 5e9 1.0 90.0]] 8e9 12e9
} -returnCodes error -match glob -result {no point*}

test measure-bad-7 {a zero I fails} -body {
    gomid::measure::iq_balance [list {10e9 0.0 0.0 0.0 1.0}] 8e9 12e9
} -returnCodes error -match glob -result {I or Q is zero*}

# Reading the table

test measure-read-1 {vectors come back in the order asked for} -body {
    gomid::measure::read_vectors [file join $cases ac_known.txt] {vs iin vi}
} -result {{1.00000000e+10 8.00000000e+00 0.00000000e+00 2.00000000e-02 0.00000000e+00 1.00000000e+00 0.00000000e+00}}

test measure-read-2 {a vector the table lacks fails} -body {
    gomid::measure::read_vectors [file join $cases iq_only.txt] {vin iin}
} -returnCodes error -match glob -result {*has no vector vin*}

test measure-bad-1 {a missing table fails} -body {
    gomid::measure::read_iq [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*is missing}

test measure-bad-2 {a garbled number fails} -body {
    gomid::measure::read_iq [file join $cases ac_garbled.txt]
} -returnCodes error -match glob -result {*line 2: '0.0000x000e+00' is not a number}

test measure-bad-3 {a header without a pair of columns for each vector fails} -body {
    gomid::measure::read_iq [file join $cases ac_header.txt]
} -returnCodes error -match glob -result {*header*}

test measure-bad-4 {a short line fails} -body {
    gomid::measure::read_iq [file join $cases ac_short.txt]
} -returnCodes error -match glob -result {*line 2: 10 fields, 11 expected}

test measure-bad-5 {a nan in the input current fails} -body {
    gomid::measure::read_vectors [file join $cases ac_nan.txt] {vin iin}
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test measure-bad-8 {a table with a header and no rows fails} -body {
    gomid::measure::read_iq [file join $cases ac_empty.txt]
} -returnCodes error -match glob -result {*holds no rows}

# Input return loss

# By hand: Zin = 50 ohm differential against 2 x 50 ohm, S11 = (50 - 100)/(50 + 100) = -1/3, 9.5424 dB
test measure-s11-1 {hand-computed match from the bench's table} -body {
    loss [gomid::measure::read_vectors [file join $cases ac_known.txt] {vin iin}]
} -result {9.5424}

# By hand: 200 ohm gives +1/3, and 100 + j100 ohm gives |j100/(200 + j100)| = 0.4472, 6.9897 dB
test measure-s11-2 {hand-computed match above the reference and with reactance} -body {
    list [loss [list [z_row 10e9 200.0 0.0]]] [loss [list [z_row 10e9 100.0 100.0]]]
} -result {9.5424 6.9897}

test measure-s11-3 {the reference is twice the port impedance per side} -body {
    list [loss [list [z_row 10e9 150.0 0.0]] 8e9 12e9 75] [loss [list [z_row 10e9 150.0 0.0]] 8e9 12e9 50]
} -result {120.0000 13.9794}

test measure-s11-4 {a perfect match reports the 120 dB ceiling, as does a mismatch below it} -body {
    list [loss [list {10e9 1.0 0.0 0.01 0.0}]] [loss [list [z_row 10e9 100.00001 0.0]]] \
        [loss [list [z_row 10e9 100.001 0.0]]]
} -result {120.0000 120.0000 106.0206}

test measure-s11-sense-1 {a reversed input current gives a negative return loss, not a match} -body {
    loss [list {10e9 1.0 0.0 -0.02 0.0}]
} -result {-9.5424}

test measure-s11-worst-1 {least return loss, worse point last} -body {
    set result [gomid::measure::return_loss [list [z_row 8e9 50.0 0.0] [z_row 12e9 100.0 100.0]] 8e9 12e9 50]
    list [format %.4f [dict get $result return_loss_db]] [dict get $result at]
} -result {6.9897 12e9}

test measure-s11-worst-2 {least return loss, worse point first} -body {
    set result [gomid::measure::return_loss [list [z_row 8e9 100.0 100.0] [z_row 12e9 50.0 0.0]] 8e9 12e9 50]
    list [format %.4f [dict get $result return_loss_db]] [dict get $result at]
} -result {6.9897 8e9}

test measure-s11-edge-1 {a poor point just past the upper band edge is left out} -body {
    loss [list [z_row 10e9 50.0 0.0] [z_row 12.001e9 1.0 0.0]]
} -result {9.5424}

test measure-s11-edge-2 {a poor point just below the lower band edge is left out} -body {
    loss [list [z_row 7.999e9 1.0 0.0] [z_row 10e9 50.0 0.0]]
} -result {9.5424}

test measure-s11-edge-3 {points on both band edges count} -body {
    list [loss [list [z_row 8e9 100.0 100.0] [z_row 12e9 50.0 0.0]]] [loss [list [z_row 8e9 50.0 0.0] [z_row 12e9 100.0 100.0]]]
} -result {6.9897 6.9897}

test measure-s11-bad-1 {a zero input current fails} -body {
    gomid::measure::return_loss [gomid::measure::read_vectors [file join $cases ac_zero_current.txt] {vin iin}] 8e9 12e9 50
} -returnCodes error -match glob -result {the input current is zero at 1e+10 Hz*}

test measure-s11-bad-2 {no point in the band fails} -body {
    gomid::measure::return_loss [list [z_row 5e9 100.0 0.0]] 8e9 12e9 50
} -returnCodes error -match glob -result {no point*}

test measure-s11-bad-3 {a port impedance that is not a positive number fails} -body {
    gomid::measure::return_loss [list [z_row 10e9 100.0 0.0]] 8e9 12e9 0
} -returnCodes error -match glob -result {port impedance '0'*}

# Gain at the band's middle

# By hand: |VI| = 0.25 from |VS| = 1 is 20 log10(0.5) = -6.0206 dB
test measure-gain-1 {hand-computed gain} -body {
    gain [list {10e9 0.25 0.0 1.0 0.0}]
} -result {-6.0206}

# By hand: VI = 1 from VS = 8 is 20 log10(2/8) = -12.0412 dB
test measure-gain-2 {hand-computed gain from the bench's table} -body {
    gain [gomid::measure::read_vectors [file join $cases ac_known.txt] {vi vs}]
} -result {-12.0412}

test measure-gain-3 {the arithmetic middle is taken, in both row orders} -body {
    set rows [list {8e9 1.0 0.0 1.0 0.0} {10e9 0.0 0.25 0.0 1.0} {12e9 1.0 0.0 1.0 0.0}]
    list [gain $rows] [gain [lreverse $rows]] [gain {{9e9 0.25 0.0 1.0 0.0} {10e9 1.0 0.0 1.0 0.0} {11e9 0.25 0.0 1.0 0.0}} 9e9 11e9]
} -result {-6.0206 -6.0206 6.0206}

test measure-gain-4 {a point just off the middle stands for it, one past the tolerance does not} -body {
    set near [gain [list {8e9 1.0 0.0 1.0 0.0} {10.000005e9 0.25 0.0 1.0 0.0}]]
    set code [catch {gain [list {8e9 1.0 0.0 1.0 0.0} {10.00002e9 0.25 0.0 1.0 0.0} {12e9 1.0 0.0 1.0 0.0}]} message]
    list $near $code $message
} -result {-6.0206 1 {no point of the table lies at the band's middle, 1e+10 Hz}}

test measure-gain-bad-1 {a zero source fails} -body {
    gain [list {10e9 0.25 0.0 0.0 0.0}]
} -returnCodes error -match glob -result {VI or VS is zero*}

# The post script

test measure-post-1 {the bench's post script prints the four figures} -body {
    set env(SIGNOFF_DIR) [file join $cases post_good]
    set output [exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9 50]
    unset env(SIGNOFF_DIR)
    set output
} -result "iq_phase_error_deg = 3.0000\niq_amplitude_error_db = 0.8279\ninput_return_loss_db = 9.5424\nmid_gain_db = -12.0412\nnote: 2 states as the load; phase error worst in state 0, amplitude error in state 0"

test measure-post-2 {the post script exits non-zero without its table} -body {
    set env(SIGNOFF_DIR) [file join $cases post_empty]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9 50} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {*is missing*} $message]
} -result {1 1}

test measure-post-4 {the balance is the worst over the states, each figure with its own state} -body {
    set env(SIGNOFF_DIR) [file join $cases post_worst_second]
    set output [exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9 50]
    unset env(SIGNOFF_DIR)
    list [lindex [split $output \n] 0] [lindex [split $output \n] 1] [lindex [split $output \n] end]
} -result {{iq_phase_error_deg = 3.5000} {iq_amplitude_error_db = 0.9000} {note: 2 states as the load; phase error worst in state 1, amplitude error in state 0}}

test measure-post-5 {the post script fails without the table of every state} -body {
    set env(SIGNOFF_DIR) [file join $cases post_no_states]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9 50} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {*filter_states.txt*missing*} $message]
} -result {1 1}

test measure-post-3 {the post script refuses a missing port impedance} -body {
    set env(SIGNOFF_DIR) [file join $cases post_good]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {usage:*} $message]
} -result {1 1}

# The bench in ngspice with resistive stand-ins: 200 ohm across the filter's input behind the ideal DC blocks, so
# S11 = 1/3 and 9.5424 dB (the blocks move it by under 1e-4 dB), and VI copied from the input at 200/300 of the EMF,
# 20 log10(4/3) = 2.4988 dB. The modulator's stand-in holds vcm and loads the outputs.
test measure-bench-1 {the bench's table gives the hand-computed match and gain} -body {
    puts "measure: the filter bench with resistive stand-ins"
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set controls {}
    for {set state 0} {$state < 32} {incr state} {
        lappend controls [dict create sign_i 1 sign_q 1 dac_i 63 dac_q 0 bank_i 0 bank_q 3]
    }
    set design [dict create dac_bits 6 bank_bits 4 iref 76e-6 irep 80e-6]
    set bench [gomid::bench::filter $spec $design $controls 0 test]
    set pins [gomid::modulator::pins 6 1]
    set standin [list ".subckt quad_filter inp inn ip qp in qn bias_i bias_q vss" \
        "Rdiff inp inn 200" "Eip ip vss inp vss 1" "Ein in vss inn vss 1" \
        "Rqp qp vss 1k" "Rqn qn vss 1k" "Rbi bias_i vss 1k" "Rbq bias_q vss 1k" ".ends quad_filter" \
        ".subckt vector_modulator [join $pins]" "Vcm vcm vss 0.6" "Routp outp vdd 50" "Routn outn vdd 50"]
    foreach pin [lsearch -all -inline -not -regexp $pins {^(vcm|vss|vdd|outp|outn)$}] {
        lappend standin "R$pin $pin vss 1meg"
    }
    lappend standin ".ends vector_modulator"
    set lines [split $bench \n]
    set deck [join [linsert $lines 1 {*}$standin] \n]
    set saved [gomid::ngspice::root]
    gomid::ngspice::root [file join $root build tests measure]
    try {
        set results [gomid::ngspice::run [list [dict create name standin deck $deck]]]
    } finally {
        gomid::ngspice::root $saved
    }
    set table [file join [dict get $results standin folder] filter_ac.txt]
    list [loss [gomid::measure::read_vectors $table {vin iin}]] [gain [gomid::measure::read_vectors $table {vi vs}]]
} -result {9.5424 2.4988}

# Phase shifter states

# A complex gain of magnitude decibels and phase degrees
proc polar {decibels degrees} {
    set magnitude [expr {pow(10.0, $decibels / 20.0)}]
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# The 32-state gains at one frequency: state k at k x 11.25 deg plus errors, states 0 to 15 at high dB and the
# rest at low dB
proc hand_gains {errors {high -8.0} {low -10.0}} {
    set gains {}
    for {set state 0} {$state < 32} {incr state} {
        set error [expr {[dict exists $errors $state] ? [dict get $errors $state] : 0.0}]
        lappend gains [polar [expr {$state < 16 ? $high : $low}] [expr {$state * 11.25 + $error}]]
    }
    return $gains
}

# Write a states table as the bench's deck does: per state a header and its rows, each vector a pair of columns
proc write_states {path names states} {
    set header [format %-16s frequency]
    foreach name [list state {*}$names] {
        append header [format " %-16s %-16s" $name $name]
    }
    set channel [open $path w]
    dict for {state rows} $states {
        puts $channel $header
        foreach row $rows {
            set line [format " %.10e  %.10e  %.10e" [lindex $row 0] $state 0.0]
            foreach value [lrange $row 1 end] {
                append line [format "  %.10e" $value]
            }
            puts $channel $line
        }
    }
    close $channel
}

proc four {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

# By hand: errors +2, -2 and +3 deg (state 31, which sits at 351.75 deg and wraps) give sqrt(17/32) = 0.7289 deg.
# Sixteen states at -8 dB and sixteen at -10 dB have a mean of -9 dB and an rms deviation of 1 dB.
test states-known-1 {hand-computed 32-state set: rms phase and gain error and mean gain} -body {
    set gains [hand_gains {1 2.0 2 -2.0 31 3.0}]
    set result [gomid::measure::state_errors [list 10e9 $gains] 8e9 12e9]
    list [four [dict get $result rms_phase_error_deg]] [four [dict get $result rms_gain_error_db]] \
        [four [dict get $result mean_gain_db]] [dict get $result states]
} -result {0.7289 1.0000 -9.0000 32}

test states-known-2 {each state's errors, state 0 counting zero, the wrapped state +3 deg} -body {
    set gains [hand_gains {1 2.0 2 -2.0 31 3.0}]
    set phases [lmap value [gomid::measure::phase_errors $gains] {four $value}]
    set spread [lmap value [gomid::measure::gain_errors $gains] {four $value}]
    list [lrange $phases 0 3] [lindex $phases 31] [lindex $spread 0] [lindex $spread 31]
} -result {{0.0000 2.0000 -2.0000 0.0000} 3.0000 1.0000 -1.0000}

# By hand: one state off by 39.6 deg gives 39.6/sqrt(32) = 7.0004 deg, past the 7 deg row; 39.59 deg gives 6.9986.
# A mean over 31 states would give 7.1124 and 7.1106.
test states-limit-1 {one state's error just over and just under the 7 deg row} -body {
    set over [gomid::measure::state_errors [list 10e9 [hand_gains {9 39.6}]] 8e9 12e9]
    set under [gomid::measure::state_errors [list 10e9 [hand_gains {9 39.59}]] 8e9 12e9]
    list [four [dict get $over rms_phase_error_deg]] [four [dict get $under rms_phase_error_deg]]
} -result {7.0004 6.9986}

# By hand: sixteen states 2.002 dB above the rest give an rms deviation of 1.001 dB, past the 1 dB row; 1.998 gives 0.999
test states-limit-2 {gain spread just over and just under the 1 dB row} -body {
    set over [gomid::measure::state_errors [list 10e9 [hand_gains {} -7.998 -10.0]] 8e9 12e9]
    set under [gomid::measure::state_errors [list 10e9 [hand_gains {} -8.002 -10.0]] 8e9 12e9]
    list [four [dict get $over rms_gain_error_db]] [four [dict get $under rms_gain_error_db]]
} -result {1.0010 0.9990}

# By hand: sixteen states at -9 dB and sixteen at -11.002 dB have a mean of -10.001 dB, just short of the -10 dB row,
# and -9 with -10.998 a mean of -9.999. A mean of the magnitudes would read -9.8 dB.
test states-limit-3 {mean gain just under and just over the -10 dB row, a mean of dB values} -body {
    set under [gomid::measure::state_errors [list 10e9 [hand_gains {} -9.0 -11.002]] 8e9 12e9]
    set over [gomid::measure::state_errors [list 10e9 [hand_gains {} -9.0 -10.998]] 8e9 12e9]
    list [four [dict get $under mean_gain_db]] [four [dict get $over mean_gain_db]]
} -result {-10.0010 -9.9990}

# By hand: the state 5 error of 5 deg at 12 GHz gives 5/sqrt(32) = 0.8839 deg, more than the 0.7289 at 10 GHz
test states-worst-1 {worst frequency in both orders, mean gain from the middle} -body {
    set middle [hand_gains {1 2.0 2 -2.0 31 3.0}]
    set edge [hand_gains {5 5.0} -12.0 -12.0]
    set rising [gomid::measure::state_errors [list 10e9 $middle 12e9 $edge] 8e9 12e9]
    set falling [gomid::measure::state_errors [list 12e9 $edge 10e9 $middle] 8e9 12e9]
    lmap result [list $rising $falling] {
        list [four [dict get $result rms_phase_error_deg]] [dict get $result phase_at] \
            [four [dict get $result rms_gain_error_db]] [dict get $result gain_at] [four [dict get $result mean_gain_db]]
    }
} -result {{0.8839 12e9 1.0000 10e9 -9.0000} {0.8839 12e9 1.0000 10e9 -9.0000}}

test states-edge-1 {a poor point just past the band edge is left out} -body {
    set result [gomid::measure::state_errors [list 10e9 [hand_gains {}] 12.001e9 [hand_gains {5 50.0}]] 8e9 12e9]
    four [dict get $result rms_phase_error_deg]
} -result {0.0000}

test states-bad-1 {a table without the band's middle fails} -body {
    gomid::measure::state_errors [list 8e9 [hand_gains {}] 12e9 [hand_gains {}]] 8e9 12e9
} -returnCodes error -match glob -result {no point of the table lies at the band's middle*}

test states-wrap-1 {an error of exactly 180 deg is +180, from either side} -body {
    list [four [lindex [gomid::measure::phase_errors [hand_gains {3 180.0}]] 3]] \
        [four [lindex [gomid::measure::phase_errors [hand_gains {3 -180.0}]] 3]]
} -result {180.0000 180.0000}

# A delay tau lags by w tau: 3.125 ps at 10 GHz is 11.25 deg, so a state built as a delay of state 0 reads -11.25 deg,
# an error of -22.5 deg where a lead of 11.25 deg is wanted
test states-sense-1 {a delay reads as a lag, negative relative phase} -body {
    set omega [expr {2.0 * acos(-1) * 10e9}]
    set delayed [list [expr {cos(-$omega * 3.125e-12)}] [expr {sin(-$omega * 3.125e-12)}]]
    set gains [list {1.0 0.0} $delayed {-1.0 0.0} {0.0 -1.0}]
    list [four [lindex [gomid::measure::relative_phases $gains] 1]] [four [lindex [gomid::measure::phase_errors [lrepeat 32 {1.0 0.0}]] 1]] \
        [four [lindex [gomid::measure::phase_errors [list {1.0 0.0} $delayed {1.0 0.0} {1.0 0.0} {*}[lrepeat 28 {1.0 0.0}]]] 1]]
} -result {-11.2500 -11.2500 -22.5000}

# The same sense through ngspice: state 0 reads the line's input and state 1 its output, 3.125 ps later
test states-sense-2 {an ngspice delay line reads as a lag of w tau through the states table} -body {
    puts "measure: a matched 3.125 ps line in ngspice, read as two states"
    set deck [join {
        "* Delay sense: state 0 before and state 1 after a matched 3.125 ps line"
        "Vsource source 0 dc 0 ac 1"
        "Rsource source line 50"
        "Tline line 0 delayed 0 z0=50 td=3.125p"
        "Rload delayed 0 50"
        "Ebefore out mid line 0 1"
        "Eafter mid 0 delayed 0 0"
        ".control"
        "compose ctl_before values 1 0"
        "set wr_singlescale"
        "set wr_vecnames"
        "let row = 0"
        "while row < 2"
        "  alter ebefore gain = ctl_before\[row\]"
        "  alter eafter gain = 1 - ctl_before\[row\]"
        "  ac lin 3 8e9 12e9"
        "  let state = 0 * frequency + row"
        "  let vout = v(out)"
        "  let vs = v(source)"
        "  wrdata delay_ac.txt state vout vs"
        "  set appendwrite"
        "  let row = row + 1"
        "end"
        ".endc"
        ".end"
    } \n]
    set saved [gomid::ngspice::root]
    gomid::ngspice::root [file join $root build tests measure]
    try {
        set results [gomid::ngspice::run [list [dict create name delay deck $deck]]]
    } finally {
        gomid::ngspice::root $saved
    }
    set states [gomid::measure::read_states [file join [dict get $results delay folder] delay_ac.txt] {vout vs}]
    lmap {f gains} [gomid::measure::state_gains $states] {
        list $f [four [lindex [gomid::measure::relative_phases $gains] 1]]
    }
} -result {{8.00000000e+09 -9.0000} {1.00000000e+10 -11.2500} {1.20000000e+10 -13.5000}}

test states-supply-1 {largest supply current in both orders} -body {
    set low {{10e9 0.005 0.0}}
    set high {{10e9 0.0065 0.0}}
    list [gomid::measure::largest_supply [dict create 0 $low 1 $high]] [gomid::measure::largest_supply [dict create 0 $high 1 $low]]
} -result {{current 0.0065 state 1} {current 0.0065 state 0}}

test states-match-1 {least return loss over states in both orders} -body {
    set good [list [z_row 8e9 200.0 0.0] [z_row 12e9 200.0 0.0]]
    set poor [list [z_row 8e9 200.0 0.0] [z_row 12e9 100.0 100.0]]
    set first [gomid::measure::least_return_loss [dict create 0 $good 1 $poor] 8e9 12e9 50]
    set second [gomid::measure::least_return_loss [dict create 0 $poor 1 $good] 8e9 12e9 50]
    list [four [dict get $first return_loss_db]] [dict get $first state] [dict get $first at] \
        [four [dict get $second return_loss_db]] [dict get $second state]
} -result {6.9897 1 12e9 6.9897 0}

# Reading the states tables

test states-read-1 {a table of four states reads in state order} -body {
    set states [gomid::measure::read_states [file join $cases states_four.txt] {vout vs}]
    set gains [lindex [gomid::measure::state_gains $states] 1]
    list [dict keys $states] [lmap value [gomid::measure::phase_errors $gains] {four $value}]
} -result {{0 1 2 3} {0.0000 0.0000 0.0000 0.0000}}

foreach {name file message} {
    empty states_empty.txt {*holds no rows}
    nan states_nan.txt {*line 4: 'nan' is not a number}
    gap states_gap.txt {*has no state 3, though it holds states up to 4}
    three states_three.txt {*holds 3 states, not a power of two*}
    column states_no_vs.txt {*has no vector vs*}
    twice states_twice.txt {*state 1 does not list its frequencies once each*}
    header states_header.txt {*line 5: header*differs from the first*}
    fraction states_fraction.txt {*state '1.50000000e+00' is not a state number}
    grid states_grid.txt {*state 2 lists 1.1e+10 Hz where state 0 lists 1e+10 Hz}
    missing no_such_states.txt {*is missing}
} {
    test states-bad-read-$name "a states table that is $name fails" -body {
        gomid::measure::read_states [file join $cases $file] {vout vs}
    } -returnCodes error -match glob -result $message
}

test states-bad-2 {a zero source fails} -body {
    gomid::measure::state_gains [dict create 0 {{10e9 0.25 0.0 0.0 0.0}} 1 {{10e9 0.25 0.0 1.0 0.0}}]
} -returnCodes error -match glob -result {VS is zero for state 0*}

test states-bad-3 {a zero gain in state 0 fails} -body {
    gomid::measure::relative_phases {{0.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {the gain of state 0 is zero*}

# The states post script on a hand-made set: 32 states at 8, 10 and 12 GHz. At 10 GHz the set of states-known-1,
# at 12 GHz one state 5 deg off and every gain -12 dB, at 8 GHz no error and every gain -6 dB. The supply is
# 5 mA but 6.5 mA in state 7. Zin is 200 ohm (9.5424 dB) but 100 + j100 in state 3 at 12 GHz (6.9897 dB); Zout is
# 150 ohm (13.9794 dB) but 50 ohm in state 20 at 8 GHz (9.5424 dB).
proc hand_tables {folder} {
    set by [dict create 8e9 [hand_gains {} -6.0 -6.0] 10e9 [hand_gains {1 2.0 2 -2.0 31 3.0}] \
        12e9 [hand_gains {5 5.0} -12.0 -12.0]]
    set forward {}
    set backward {}
    for {set state 0} {$state < 32} {incr state} {
        foreach f {8e9 10e9 12e9} {
            lassign [lindex [dict get $by $f] $state] re im
            set idd [expr {$state == 7 ? 6.5e-3 : 5e-3}]
            set input [expr {$state == 3 && $f == 12e9 ? [z_row $f 100.0 100.0] : [z_row $f 200.0 0.0]}]
            set output [expr {$state == 20 && $f == 8e9 ? [z_row $f 50.0 0.0] : [z_row $f 150.0 0.0]}]
            dict lappend forward $state [list $f $idd 0.0 [expr {$re / 2.0}] [expr {$im / 2.0}] 1.0 0.0 {*}[lrange $input 1 end]]
            dict lappend backward $state $output
        }
    }
    file mkdir $folder
    write_states [file join $folder states_ac.txt] {idd vout vs vin iin} $forward
    write_states [file join $folder states_s22.txt] {vout iout} $backward
    return $folder
}

proc run_post {script folder args} {
    global root env
    set env(SIGNOFF_DIR) $folder
    try {
        set code [catch {exec tclsh [file join $root benches $script] {*}$args} output]
    } finally {
        unset env(SIGNOFF_DIR)
    }
    return [list $code $output]
}

test states-post-1 {the states post script prints the hand-made set's figures} -body {
    set folder [hand_tables [makeDirectory states_post_good]]
    lassign [run_post states_post.tcl $folder 8e9 12e9 50] code output
    list $code [join [lrange [split $output \n] 0 5] \n]
} -result [list 0 [join {
    {rms_phase_error_deg = 0.8839}
    {rms_gain_error_db = 1.0000}
    {mean_gain_10ghz_db = -9.0000}
    {supply_current_ma = 6.5000}
    {input_return_loss_db = 6.9897}
    {output_return_loss_db = 9.5424}
} \n]]

test states-post-2 {the post script prints each state's errors at the middle under names of its own} -body {
    set folder [hand_tables [makeDirectory states_post_good]]
    lassign [run_post states_post.tcl $folder 8e9 12e9 50] code output
    set lines [split $output \n]
    list [lsearch -inline $lines {state01_phase_error_mid_deg*}] [lsearch -inline $lines {state16_gain_error_mid_db*}] \
        [llength [lsearch -all $lines state*]] [lsearch -inline $lines {note: largest*}]
} -result {{state01_phase_error_mid_deg = 2.0000} {state16_gain_error_mid_db = -1.0000} 64 {note: largest supply current in state 7; least input return loss in state 3 at 1.2e+10 Hz, output in state 20 at 8e+09 Hz}}

# Damage a copy of the hand-made tables: drop a state, put in a nan, drop a column, empty a table, drop the S22 table
proc damaged {how} {
    set folder [hand_tables [makeDirectory states_post_$how]]
    set path [file join $folder states_ac.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    switch -- $how {
        state { set lines [lreplace $lines 20 23] }
        nan { lset lines 30 [regsub {  \S+$} [lindex $lines 30] {  nan}] }
        column { set lines [lmap line $lines {regsub {\s+\S+\s+\S+\s*$} $line {}}] }
        empty { set lines {} }
        s22 { file delete [file join $folder states_s22.txt] }
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

foreach {how message} {
    state {*has no state 5, though it holds states up to 31*}
    nan {*'nan' is not a number*}
    column {*has no vector iin*}
    empty {*holds no rows*}
    s22 {*states_s22.txt is missing*}
} {
    test states-post-bad-$how "the post script exits non-zero on a table with a $how fault" -body {
        lassign [run_post states_post.tcl [damaged $how] 8e9 12e9 50] code output
        list $code [string match $message $output]
    } -result {1 1}
}

test states-post-bad-args {the post script refuses a missing port impedance} -body {
    lassign [run_post states_post.tcl [makeDirectory states_post_args] 8e9 12e9] code output
    list $code [string match usage:* $output]
} -result {1 1}

# Compression

# A tone A sin(w t + phi) with a DC part and a third harmonic, at the given times
proc tone_rows {times amplitude degrees {offset 0.0} {third 0.0} {frequency 10e9}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set phase [expr {$degrees * acos(-1) / 180.0}]
    lmap t $times {
        expr {$offset + $amplitude * sin($omega * $t + $phase) + $third * sin(3.0 * $omega * $t)}
    }
}

# Times from start to stop, alternately short and long steps that average step
proc times {start stop step {short 1.0}} {
    set times {}
    set t $start
    set index 0
    while {$t <= $stop * (1.0 + 1e-12)} {
        lappend times $t
        set t [expr {$t + $step * ($index % 2 ? 2.0 - $short : $short)}]
        incr index
    }
    return $times
}

proc phasor {times values} {
    set result [gomid::measure::tone_phasor $times $values 10e9]
    set re [dict get $result re]
    set im [dict get $result im]
    list [format %.4f [expr {hypot($re, $im)}]] [format %.3f [expr {atan2($im, $re) * 180.0 / acos(-1)}]] [dict get $result periods]
}

# By hand: 0.3 sin(w t + 30 deg) = Re(0.3 exp(j(w t - 60 deg))), so 0.3 at -60 deg, the DC part and harmonic aside
test tone-known-1 {the tone phasor of a known sine, over ten whole periods} -body {
    set times [times 1.5e-9 2.5e-9 1e-12]
    phasor $times [tone_rows $times 0.3 30.0 0.05 0.1]
} -result {0.3000 -60.000 10}

test tone-known-2 {a record of 10.5 periods is cut to the ten whole ones at its end} -body {
    set times [times 1.45e-9 2.5e-9 1e-12]
    phasor $times [tone_rows $times 0.3 30.0 0.05 0.1]
} -result {0.3000 -60.000 10}

test tone-known-3 {uneven time steps are resampled onto an even grid} -body {
    set times [times 1.5e-9 2.5e-9 1e-12 0.2]
    phasor $times [tone_rows $times 0.3 30.0 0.05 0.1]
} -result {0.3000 -60.000 10}

test tone-known-4 {the gain of a known sine pair, and its EMF} -body {
    set times [times 1.5e-9 2.5e-9 1e-12 0.4]
    set rows [lmap t $times out [tone_rows $times 0.15 10.0] source [tone_rows $times 0.6 40.0] {list $t $out $source}]
    set result [gomid::measure::tone_gain $rows 10e9]
    list [format %.4f [dict get $result gain_db]] [format %.4f [dict get $result emf]]
} -result {-12.0412 0.6000}

test tone-bad-1 {a record shorter than a period fails} -body {
    set times [times 1.5e-9 1.59e-9 1e-12]
    gomid::measure::tone_phasor $times [tone_rows $times 0.3 0.0] 10e9
} -returnCodes error -match glob -result {*holds no whole period*}

test tone-bad-2 {a silent output fails} -body {
    set times [times 1.5e-9 2.5e-9 1e-12]
    gomid::measure::tone_gain [lmap t $times source [tone_rows $times 0.3 0.0] {list $t 0.0 $source}] 10e9
} -returnCodes error -match glob -result {VOUT or VS has no component*}

# By hand: a cubic through four uneven points is met exactly, 3^3 = 27 at t = 3, and a ramp too
test tone-bad-3 {a source that is no tone at the given frequency fails} -body {
    set times [times 1.5e-9 2.5e-9 1e-12]
    set rows [lmap t $times out [tone_rows $times 0.15 10.0] source [tone_rows $times 0.6 40.0] {list $t $out $source}]
    gomid::measure::tone_gain $rows 9e9
} -returnCodes error -match glob -result {VS holds * of its power at 9e+09 Hz, not a tone there}

test tone-uniform-1 {resampling is exact on a cubic and a ramp, and a window outside the record fails} -body {
    set cubic [gomid::measure::uniform {0.0 1.0 2.5 4.0} {0.0 1.0 15.625 64.0} 3.0 4.0 1]
    set ramp [gomid::measure::uniform {0.0 1.0 3.0 4.0} {0.0 2.0 6.0 8.0} 0.0 3.0 6]
    set code [catch {gomid::measure::uniform {0.0 1.0 3.0 4.0} {0.0 2.0 6.0 8.0} 0.0 4.5 6} message]
    list [format %.9f [lindex $cubic 0]] [lmap value $ramp {format %.9f $value}] $code [string match {*does not cover*} $message]
} -result {27.000000000 {0.000000000 1.000000000 2.000000000 3.000000000 4.000000000 5.000000000} 1 1}

# By hand: 0.4 V EMF into 2 x 50 ohm is 0.16/800 W = 0.2 mW, -6.9897 dBm
test tone-power-1 {available power of a differential EMF} -body {
    list [four [gomid::measure::available_dbm 0.4 50]] [four [gomid::measure::available_dbm 0.4 25]]
} -result {-6.9897 -3.9794}

# By hand: compression 0, 0.3, 0.8, 1.4 and 2.2 dB; 1 dB lies between -6 and -4 dBm at -6 + 2 x 0.2/0.6 = -5.3333
test p1db-known-1 {1 dB point interpolated between the straddling steps, in any order} -body {
    set steps {{-26 -6.0} {-8 -6.3} {-6 -6.8} {-4 -7.4} {-2 -8.2}}
    set rising [gomid::measure::compression_point $steps]
    set shuffled [gomid::measure::compression_point [lreverse $steps]]
    list [four [dict get $rising p1db_dbm]] [dict get $rising bound] [four [dict get $shuffled p1db_dbm]]
} -result {-5.3333 0 -5.3333}

# By hand: a top step at 1.001 dB gives -4 + 2 x 0.5/0.501 = -2.0040; at 0.999 dB no step reaches 1 dB
test p1db-limit-1 {the top step just past 1 dB and just short of it} -body {
    set past [gomid::measure::compression_point {{-26 -6.0} {-8 -6.1} {-6 -6.3} {-4 -6.5} {-2 -7.001}}]
    set short [gomid::measure::compression_point {{-26 -6.0} {-8 -6.1} {-6 -6.3} {-4 -6.5} {-2 -6.999}}]
    list [four [dict get $past p1db_dbm]] [dict get $past bound] [four [dict get $short p1db_dbm]] [dict get $short bound]
} -result {-2.0040 0 -2.0000 1}

# By hand: 1.2 dB at -8 dBm, 0.5 at -6 and 1.5 at -4; the first crossing gives -26 + 18/1.2 = -11, the last -5.5
test p1db-limit-2 {the first crossing counts where the gain recovers above it} -body {
    four [dict get [gomid::measure::compression_point {{-26 -6.0} {-8 -7.2} {-6 -6.5} {-4 -7.5}}] p1db_dbm]
} -result {-11.0000}

test p1db-reference-1 {a reference just below the -26 dBm ceiling counts, one just above fails} -body {
    set within [gomid::measure::compression_point {{-25.995 -6.0} {-4 -7.5}}]
    set code [catch {gomid::measure::compression_point {{-25.98 -6.0} {-4 -7.5}}} message]
    list [dict get $within reference_dbm] $code $message
} -result {-25.995 1 {the reference step lies at -25.980 dBm, above -26.0 dBm}}

test p1db-bad-1 {one step, or two at the same power, fail} -body {
    list [catch {gomid::measure::compression_point {{-26 -6.0}}} one] $one \
        [catch {gomid::measure::compression_point {{-26 -6.0} {-6 -6.5} {-6 -7.5}}} same] $same
} -result {1 {a 1 dB point needs a reference step and at least one more, not 1} 1 {two steps lie at -6.000 dBm}}

test p1db-least-1 {least 1 dB point over states in both orders} -body {
    set low {p1db_dbm -5.5 bound 0}
    set high {p1db_dbm -3.0 bound 0}
    list [gomid::measure::least_p1db [dict create 4 $low 12 $high]] [gomid::measure::least_p1db [dict create 4 $high 12 $low]]
} -result {{p1db_dbm -5.5 state 4 bound 0} {p1db_dbm -5.5 state 12 bound 0}}

test p1db-least-2 {a lower bound is least only where it is the least value, and is marked} -body {
    set bound {p1db_dbm -2.0 bound 1}
    set value {p1db_dbm -2.0 bound 0}
    list [gomid::measure::least_p1db [dict create 4 $bound 12 $value]] [gomid::measure::least_p1db [dict create 4 {p1db_dbm -1.5 bound 0} 12 $bound]]
} -result {{p1db_dbm -2.0 state 12 bound 0} {p1db_dbm -2.0 state 12 bound 1}}

foreach {name file message} {
    empty compression_empty.txt {*holds no rows}
    header compression_header_only.txt {*ends with a header and no rows}
    nan compression_nan.txt {*line 3: 'nan' is not a number}
    column compression_no_vs.txt {*has no vector vs*}
    time compression_time.txt {*time does not rise in block 1*}
    mixed compression_mixed.txt {*block 1 holds more than one state}
    missing no_such_compression.txt {*is missing}
} {
    test p1db-bad-read-$name "a transient table that is $name fails" -body {
        gomid::measure::read_steps [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# The ideal cubic y = a1 x - a3 x^3 on the source EMF x: its fundamental gain is a1 - 3/4 a3 X^2 at amplitude X, so
# it compresses by 1 dB at X^2 = 4/3 (1 - 10^(-1/20)) a1/a3 = 0.145 a1/a3. The tables hold the short form's steps,
# -26, -8, -6, -4 and -2 dBm, at uneven time steps, each after the deck's 1.5 ns of settling.
proc cubic_p1db {dbm} {
    return [expr {0.145 * 0.5 / (800.0 * pow(10.0, ($dbm - 30.0) / 10.0))}]
}

proc cubic_blocks {channel state a3 {steps {-26 -8 -6 -4 -2}}} {
    set times [times 1.5e-9 2.501e-9 1e-12 0.6]
    foreach dbm $steps {
        set amplitude [expr {sqrt(800.0 * pow(10.0, ($dbm - 30.0) / 10.0))}]
        puts $channel " time            state           vout            vs             "
        foreach t $times x [tone_rows $times $amplitude 0.0] {
            puts $channel [format " %.10e  %.10e  %.10e  %.10e" $t $state [expr {0.5 * $x - $a3 * $x * $x * $x}] $x]
        }
    }
}

# By hand, step by step: the compression at P dBm against the reference, from the fundamental gain
proc cubic_compression {a3 dbm} {
    set reference [expr {800.0 * pow(10.0, (-26.0 - 30.0) / 10.0)}]
    set squared [expr {800.0 * pow(10.0, ($dbm - 30.0) / 10.0)}]
    return [expr {20.0 * log10((0.5 - 0.75 * $a3 * $reference) / (0.5 - 0.75 * $a3 * $squared))}]
}

# State 4 compresses by 1 dB at -5 dBm and state 12 at -3.5 dBm. By hand, state 4's reference step at -26 dBm
# (X^2 = 0.0020095 V2) reads a transducer gain of 20 log(2 (0.5 - 0.75 x 0.28659 x 0.0020095)) = -0.0075 dB.
set a3_4 [cubic_p1db -5.0]
set a3_12 [cubic_p1db -3.5]

test p1db-cubic-1 {the post script on the ideal cubic: hand interpolation and the exact 1 dB point} -body {
    set folder [makeDirectory p1db_cubic]
    set channel [open [file join $folder compression_tran.txt] w]
    cubic_blocks $channel 4 $a3_4
    cubic_blocks $channel 12 $a3_12
    close $channel
    lassign [run_post compression_post.tcl $folder 10e9 50 4 12] code output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }

    # By hand: state 4 straddles 1 dB between -6 and -4 dBm
    set below [cubic_compression $a3_4 -6.0]
    set above [cubic_compression $a3_4 -4.0]
    set hand [expr {-6.0 + 2.0 * (1.0 - $below) / ($above - $below)}]
    puts [format "    cubic: state 4 at %s dBm by the post script, %.4f by hand interpolation, -5.0000 exact" \
        [dict get $values input_p1db_dbm] $hand]
    list $code [expr {abs([dict get $values input_p1db_dbm] - $hand) < 0.001}] \
        [expr {abs([dict get $values input_p1db_dbm] + 5.0) < 0.2}] \
        [expr {abs([dict get $values state12_input_p1db_dbm] + 3.5) < 0.2}] \
        [four [dict get $values state04_reference_gain_db]]
} -result {0 1 1 1 -0.0075}

# The least is state 4 at the hand interpolation of p1db-cubic-1, -5.0983 dBm
test p1db-cubic-2 {the least state in both orders of the table} -body {
    set results {}
    foreach order {{4 12} {12 4}} {
        set folder [makeDirectory p1db_order]
        set channel [open [file join $folder compression_tran.txt] w]
        foreach state $order {
            cubic_blocks $channel $state [expr {$state == 4 ? $a3_4 : $a3_12}]
        }
        close $channel
        lassign [run_post compression_post.tcl $folder 10e9 50 4 12] code output
        lappend results $code [lindex [split $output \n] 0]
    }
    set results
} -result {0 {input_p1db_dbm = -5.0983} 0 {input_p1db_dbm = -5.0983}}

test p1db-cubic-3 {no step compresses by 1 dB: the top step is printed and marked as a lower bound} -body {
    set folder [makeDirectory p1db_bound]
    set channel [open [file join $folder compression_tran.txt] w]
    cubic_blocks $channel 4 [cubic_p1db 0.0]
    close $channel
    lassign [run_post compression_post.tcl $folder 10e9 50 4] code output
    set lines [split $output \n]
    list $code [lindex $lines 0] [string match {note: input_p1db_dbm is a lower bound*} [lindex $lines 1]]
} -result {0 {input_p1db_dbm = -2.0000} 1}

proc cubic_folder {name states {steps {-26 -8 -6 -4 -2}}} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder compression_tran.txt] w]
    foreach state $states {
        cubic_blocks $channel $state [cubic_p1db -5.0] $steps
    }
    close $channel
    return $folder
}

foreach {name states steps driven message} {
    missing {4} {-26 -8 -6 -4 -2} {4 12} {*has no steps of state 12}
    extra {4 12} {-26 -8 -6 -4 -2} {4} {*holds state 12, which is not driven}
    reference {4} {-20 -8 -6 -4 -2} {4} {*state 4: the reference step lies at -20.0* dBm, above -26.0 dBm}
    single {4} {-26} {4} {*state 4: a 1 dB point needs a reference step and at least one more, not 1}
} {
    test p1db-post-bad-$name "the compression post script exits non-zero: $name" -body {
        lassign [run_post compression_post.tcl [cubic_folder p1db_$name $states $steps] 10e9 50 {*}$driven] code output
        list $code [string match $message $output]
    } -result {1 1}
}

test p1db-post-bad-table {the compression post script exits non-zero on a damaged or missing table} -body {
    set results {}
    foreach file {compression_nan.txt compression_empty.txt} {
        set folder [makeDirectory p1db_damaged]
        file copy -force [file join $cases $file] [file join $folder compression_tran.txt]
        lappend results [lindex [run_post compression_post.tcl $folder 10e9 50 4] 0]
    }
    file delete [file join $folder compression_tran.txt]
    lassign [run_post compression_post.tcl $folder 10e9 50 4] code output
    lappend results $code [string match {*compression_tran.txt is missing} $output]
} -result {1 1 1 1}

test p1db-post-bad-tone {the compression post script refuses a tone other than the deck's} -body {
    lassign [run_post compression_post.tcl [cubic_folder p1db_tone {4}] 9e9 50 4] code output
    list $code [string match {*not a tone there*} $output]
} -result {1 1}

test p1db-post-bad-args {the compression post script wants the driven states} -body {
    lassign [run_post compression_post.tcl [makeDirectory p1db_args] 10e9 50] code output
    list $code [string match usage:* $output]
} -result {1 1}

# The worst of the states, in either order, a tie kept at the lower state, and no state at all
test measure-worst-1 {the worst phase and amplitude errors over the states, in both orders} -body {
    set good [list [list 1e10 1.0 0.0 {*}[polar 0.2 91.0]]]
    set bad [list [list 1e10 1.0 0.0 {*}[polar 0.5 94.0]]]
    set first [gomid::measure::worst_balance [dict create 0 $bad 1 $good] 8e9 12e9]
    set second [gomid::measure::worst_balance [dict create 0 $good 1 $bad] 8e9 12e9]
    set tie [gomid::measure::worst_balance [dict create 0 $bad 1 $bad] 8e9 12e9]
    set none [catch {gomid::measure::worst_balance {} 8e9 12e9} message]
    list [format %.4f [dict get $first phase_error_deg]] [dict get $first phase_state] [dict get $second phase_state] \
        [format %.4f [dict get $second amplitude_error_db]] [dict get $second amplitude_state] [dict get $tie phase_state] \
        $none $message
} -result {4.0000 0 1 0.5000 1 0 1 {no state to judge the filter's balance in}}

cleanupTests
