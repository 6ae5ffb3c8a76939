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
} -result "iq_phase_error_deg = 3.0000\niq_amplitude_error_db = 0.8279\ninput_return_loss_db = 9.5424\nmid_gain_db = -12.0412"

test measure-post-2 {the post script exits non-zero without its table} -body {
    set env(SIGNOFF_DIR) [file join $cases post_empty]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9 50} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {*is missing*} $message]
} -result {1 1}

test measure-post-3 {the post script refuses a missing port impedance} -body {
    set env(SIGNOFF_DIR) [file join $cases post_good]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {usage:*} $message]
} -result {1 1}

# The bench in ngspice with a resistive stand-in for the filter: 200 ohm across the input, so S11 = 1/3
# and 9.5424 dB, and VI copied from the input at 200/300 of the EMF, 20 log10(4/3) = 2.4988 dB
test measure-bench-1 {the bench's table gives the hand-computed match and gain} -body {
    puts "measure: the filter bench with a resistive stand-in"
    set bench [gomid::netlist::filter_bench [gomid::spec::read [file join $root specs xband.tcl]] test]
    set standin [list ".subckt quad_filter inp inn ip qp in qn bias_i bias_q vss" \
        "Rdiff inp inn 200" "Eip ip vss inp vss 1" "Ein in vss inn vss 1" \
        "Rqp qp vss 1k" "Rqn qn vss 1k" "Rbi bias_i vss 1k" "Rbq bias_q vss 1k" ".ends quad_filter"]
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

cleanupTests
