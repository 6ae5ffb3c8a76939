# Filter figures from the bench's AC tables: the balance over every state, the match and gain in one
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]

# Read the table that the deck left in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/filter_post.tcl LOW_HZ HIGH_HZ PORT_OHM"
    exit 2
}
lassign $argv low high port
foreach value $argv {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "filter_post: '$value' is not a positive number\nusage: tclsh benches/filter_post.tcl LOW_HZ HIGH_HZ PORT_OHM"
        exit 2
    }
}
set table [file join $folder filter_ac.txt]
if {[catch {
    # the balance is the worst over every state as the load; the one state of filter_ac.txt gives the match and gain
    set balance [gomid::measure::worst_balance \
        [gomid::measure::read_states [file join $folder filter_states.txt] {vi vq}] $low $high]
    set match [gomid::measure::return_loss [gomid::measure::read_vectors $table {vin iin}] $low $high $port]
    set gain [gomid::measure::mid_gain [gomid::measure::read_vectors $table {vi vs}] $low $high]
} result]} {
    puts stderr "filter_post: $result"
    exit 1
}

# Print the figures
puts [format "iq_phase_error_deg = %.4f" [dict get $balance phase_error_deg]]
puts [format "iq_amplitude_error_db = %.4f" [dict get $balance amplitude_error_db]]
puts [format "input_return_loss_db = %.4f" [dict get $match return_loss_db]]
puts [format "mid_gain_db = %.4f" [dict get $gain gain_db]]
puts [format "note: %d states as the load; phase error worst in state %d, amplitude error in state %d" \
    [dict get $balance states] [dict get $balance phase_state] [dict get $balance amplitude_state]]
