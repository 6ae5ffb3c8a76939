# Input 1 dB compression point from the bench's transient table
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib gomid measure.tcl]

# Check the arguments
set usage "usage: tclsh benches/compression_post.tcl TONE_HZ PORT_OHM STATE ?STATE ...?"
if {[llength $argv] < 3} {
    puts stderr $usage
    exit 2
}
lassign $argv tone port
set driven [lrange $argv 2 end]
foreach value [list $tone $port] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "compression_post: '$value' is not a positive number\n$usage"
        exit 2
    }
}
foreach state $driven {
    if {![string is integer -strict $state] || $state < 0 || [llength [lsearch -all -exact $driven $state]] > 1} {
        puts stderr "compression_post: '$state' is not a state number given once\n$usage"
        exit 2
    }
}

# Read the table that the deck left in its run folder, and find each driven state's 1 dB point
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {
    set steps [gomid::measure::read_steps [file join $folder compression_tran.txt]]
    foreach state $driven {
        if {![dict exists $steps $state]} {
            error "compression_tran.txt has no steps of state $state"
        }
    }
    foreach state [dict keys $steps] {
        if {$state ni $driven} {
            error "compression_tran.txt holds state $state, which is not driven"
        }
    }
    set counts [lsort -unique [lmap state $driven {llength [dict get $steps $state]}]]
    if {[llength $counts] != 1} {
        error "the driven states have different numbers of steps ([join $counts {, }])"
    }
    set results [gomid::measure::state_compression $steps $tone $port]
    set least [gomid::measure::least_p1db $results]
} result]} {
    puts stderr "compression_post: $result"
    exit 1
}

# Print figures through the measurement package
namespace import gomid::measure::figure

# Print the figure, then each state's point, gain and compression at the top step
figure input_p1db_dbm [dict get $least p1db_dbm]
if {[dict get $least bound]} {
    puts [format "note: input_p1db_dbm is a lower bound: state %d did not compress by 1 dB up to the top step, %.4f dBm" \
        [dict get $least state] [dict get $least p1db_dbm]]
}
foreach state [lsort -integer $driven] {
    set result [dict get $results $state]
    set top [lindex [dict get $result compression] end]
    figure [format state%02d_input_p1db_dbm $state] [dict get $result p1db_dbm]
    figure [format state%02d_reference_gain_db $state] [expr {[dict get $result gain_db] + 20.0 * log10(2.0)}]
    figure [format state%02d_top_step_compression_db $state] [lindex $top 1]
    if {[dict get $result bound]} {
        puts [format "note: state %d did not compress by 1 dB up to the top step, %.4f dBm, so its value is a lower bound" \
            $state [lindex $top 0]]
    }
}
