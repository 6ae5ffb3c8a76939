# States figures from the bench's AC tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]

# Check the arguments
set usage "usage: tclsh benches/states_post.tcl LOW_HZ HIGH_HZ PORT_OHM"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
foreach value $argv {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "states_post: '$value' is not a positive number\n$usage"
        exit 2
    }
}
lassign $argv low high port

# Read the tables that the deck left in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {
    set forward [gomid::measure::read_states [file join $folder states_ac.txt] {idd vout vs vin iin}]
    set backward [gomid::measure::read_states [file join $folder states_s22.txt] {vout iout}]
    if {[dict size $backward] != [dict size $forward]} {
        error "states_s22.txt holds [dict size $backward] states, states_ac.txt [dict size $forward]"
    }

    # Take each figure from its columns
    set gains {}
    set supply {}
    set input {}
    dict for {state rows} $forward {
        dict set gains $state [lmap row $rows {concat [lindex $row 0] [lrange $row 3 6]}]
        dict set supply $state [lmap row $rows {lrange $row 0 2}]
        dict set input $state [lmap row $rows {concat [lindex $row 0] [lrange $row 7 10]}]
    }
    set errors [gomid::measure::state_errors [gomid::measure::state_gains $gains] $low $high]
    set current [gomid::measure::largest_supply $supply]
    set input_match [gomid::measure::least_return_loss $input $low $high $port]
    set output_match [gomid::measure::least_return_loss $backward $low $high $port]
} result]} {
    puts stderr "states_post: $result"
    exit 1
}

# Print figures through the measurement package
namespace import gomid::measure::figure

# Print the figures
figure rms_phase_error_deg [dict get $errors rms_phase_error_deg]
figure rms_gain_error_db [dict get $errors rms_gain_error_db]
figure mean_gain_10ghz_db [dict get $errors mean_gain_db]
figure supply_current_ma [expr {1e3 * [dict get $current current]}]
figure input_return_loss_db [dict get $input_match return_loss_db]
figure output_return_loss_db [dict get $output_match return_loss_db]

# Print where each worst lies, and each state's errors at the band's middle
puts [format "note: %d states; rms phase error worst at %g Hz, rms gain error worst at %g Hz" \
    [dict get $errors states] [dict get $errors phase_at] [dict get $errors gain_at]]
puts [format "note: largest supply current in state %d; least input return loss in state %d at %g Hz, output in state %d at %g Hz" \
    [dict get $current state] [dict get $input_match state] [dict get $input_match at] \
    [dict get $output_match state] [dict get $output_match at]]
puts [format "note: per-state errors below are at %g Hz" [dict get $errors middle]]
set state 0
foreach phase [dict get $errors phase_errors] gain [dict get $errors gain_errors] {
    figure [format state%02d_phase_error_mid_deg $state] $phase
    figure [format state%02d_gain_error_mid_db $state] $gain
    incr state
}
