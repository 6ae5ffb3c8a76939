# Filter balance measurement

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]
set cases [file join $root tests cases measure]

# A row of frequency, VI and VQ, with VQ given by magnitude and angle (deg) against VI = 1
proc iq_row {f magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list $f 1.0 0.0 [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# By hand: VQ/VI = 1.1 at 93 deg, so 3 deg and 20 log10(1.1) = 0.8279 dB
test measure-known-1 {hand-computed row} -body {
    set row {10e9 1.0 0.0 -0.057569552 1.098492488}
    set result [gomid::measure::iq_balance [list $row] 8e9 12e9]
    format "%.4f %.4f" [dict get $result phase_error_deg] [dict get $result amplitude_error_db]
} -result {3.0000 0.8279}

test measure-known-2 {the same row read from a wrdata table} -body {
    set result [gomid::measure::iq_balance [gomid::measure::read_iq [file join $cases iq_known.txt]] 8e9 12e9]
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

test measure-bad-1 {a missing table fails} -body {
    gomid::measure::read_iq [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*is missing}

test measure-bad-2 {a garbled number fails} -body {
    gomid::measure::read_iq [file join $cases iq_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test measure-bad-3 {a wrong header fails} -body {
    gomid::measure::read_iq [file join $cases iq_header.txt]
} -returnCodes error -match glob -result {*header*}

test measure-bad-4 {a short line fails} -body {
    gomid::measure::read_iq [file join $cases iq_short.txt]
} -returnCodes error -match glob -result {*5 expected}

test measure-bad-5 {a nan fails} -body {
    gomid::measure::read_iq [file join $cases iq_nan.txt]
} -returnCodes error -match glob -result {*is not a number}

test measure-bad-8 {a table with a header and no rows fails} -body {
    gomid::measure::read_iq [file join $cases iq_empty.txt]
} -returnCodes error -match glob -result {*holds no rows}

test measure-bad-6 {no point in the band fails} -body {
    gomid::measure::iq_balance [list [iq_row 5e9 1.0 90.0]] 8e9 12e9
} -returnCodes error -match glob -result {no point*}

test measure-bad-7 {a zero I fails} -body {
    gomid::measure::iq_balance [list {10e9 0.0 0.0 0.0 1.0}] 8e9 12e9
} -returnCodes error -match glob -result {I or Q is zero*}

test measure-post-1 {the bench's post script prints both figures} -body {
    set env(SIGNOFF_DIR) [file join $cases post_good]
    set output [exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9]
    unset env(SIGNOFF_DIR)
    set output
} -result "iq_phase_error_deg = 3.0000\niq_amplitude_error_db = 0.8279"

test measure-post-2 {the post script exits non-zero without its table} -body {
    set env(SIGNOFF_DIR) [file join $cases post_empty]
    set code [catch {exec tclsh [file join $root benches filter_post.tcl] 8e9 12e9} message]
    unset env(SIGNOFF_DIR)
    list $code [string match {*is missing*} $message]
} -result {1 1}

cleanupTests
