# Filter balance from the bench's I/Q table
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]

# Read the table that the deck left in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
lassign $argv low high
if {![string is double -strict $low] || ![string is double -strict $high]} {
    puts stderr "usage: tclsh benches/filter_post.tcl LOW_HZ HIGH_HZ"
    exit 2
}
if {[catch {gomid::measure::iq_balance [gomid::measure::read_iq [file join $folder filter_iq.txt]] $low $high} result]} {
    puts stderr "filter_post: $result"
    exit 1
}

# Print the figures
puts [format "iq_phase_error_deg = %.4f" [dict get $result phase_error_deg]]
puts [format "iq_amplitude_error_db = %.4f" [dict get $result amplitude_error_db]]
