# Bank balance from the bench's tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]

if {[llength $argv] != 0} {
    puts stderr "usage: tclsh benches/banks_post.tcl"
    exit 2
}

# Read the tables that the deck left in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {
    set unit [gomid::measure::bank_unit [gomid::measure::read_states [file join $folder banks_unit.txt] {iup v(up) iun v(un)}]]
    set states [gomid::measure::read_states [file join $folder banks_ac.txt] {iip v(ip) iin v(in) iqp v(qp) iqn v(qn)}]
    set balance [gomid::measure::bank_balance $states $unit]
} result]} {
    puts stderr "banks_post: $result"
    exit 1
}

# Print the figure and where it lies
namespace import gomid::measure::figure
figure cap_difference_units [dict get $balance units]
puts [format "note: %d states; smallest unit %.3f fF a side; worst in state %d, C_I %.2f fF and C_Q %.2f fF a side" \
    [dict size $states] [expr {$unit * 1e15}] [dict get $balance state] [expr {[dict get $balance ci] * 1e15}] \
    [expr {[dict get $balance cq] * 1e15}]]
