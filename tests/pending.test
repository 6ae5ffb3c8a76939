# Open items and predicted misses of a specification's own sign-off

package require tcltest 2.5

namespace eval ::gomid::test::pending {
    namespace import ::tcltest::*

    variable repo [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $repo tests cases pending]
    variable second [file join $repo tests cases spec nine_to_eleven.tcl]
    if {[file join $repo lib] ni $::auto_path} {
        set ::auto_path [linsert $::auto_path 0 [file join $repo lib]]
    }
    package require gomid

    # Rows of the case report against the case's committed list
    proc case_entries {} {
        variable cases
        set report [gomid::pending::read_report [file join $cases report.json]]
        set committed [gomid::pending::read_list [file join $cases committed]]
        return [gomid::pending::entries $report $committed tests/cases/spec/case.tcl case/report.json]
    }

    # Spec rows of the second specification's generated limits
    proc second_rows {} {
        variable repo
        variable second
        set locked [gomid::config::read_locked [file join $repo signoff phase_shifter.limits.toml]]
        set text [gomid::config::limits $locked [gomid::spec::read $second] nine_to_eleven.tcl]
        return [gomid::config::rows generated $text]
    }

    # Predictions of the binding rows that the sizing predicts, each shifted from its limit by step
    proc near_limits {step} {
        set figures {}
        foreach {figure limit sense} {
            states.rms_phase_error_deg 7 1 states.rms_gain_error_db 1 1 states.mean_gain_10ghz_db -10 -1
            states.supply_current_ma 6 1 filter.iq_phase_error_deg 4 1 filter.iq_amplitude_error_db 1 1
        } {
            dict set figures $figure [expr {$limit + $sense * $step}]
        }
        return [dict create slow $figures]
    }

    # Pending list from a report

    test pending-1 {a measured miss gets a row with its figure, a pass gets none, an unbuilt bench takes the committed row} -body {
        lassign [case_entries] rows left measured
        list [dict keys $rows] [dict get $rows phase_shifter_case:spec:gain_drift] $measured
    } -result {{phase_shifter_case:spec:mean_gain phase_shifter_case:spec:gain_drift gomid:cell:dac_bias} {the drift bench needs the modulator and the bias generator, not built yet} 1}

    test pending-2 {the measured row quotes the design's own figure and limit, not the default design's} -body {
        lassign [case_entries] rows
        dict get $rows phase_shifter_case:spec:mean_gain
    } -result {the design of tests/cases/spec/case.tcl misses this row, a measured figure and not a plan item: -10.3 dB (at least -10) at slow; 3 values from -10.3 to -9.2, 1 outside, in the first sign-off run (case/report.json)}

    test pending-3 {a crash, a drawing error, an unbuilt bench with no committed row and a figure inside its limit keep no row} -body {
        lassign [case_entries] rows left
        set left
    } -result {{drc:cap_bank: 1 violation of M1.b} {spec:bias_current_drift: there is no [[bench]] named bias yet} {spec:supply_current: bench states: ngspice stopped with exit code 1} {spec:bank_balance: 0.9 bank units (at most 1) at slow; 3 values from 0.4 to 0.9}}

    test pending-4 {the written list names what it was made from and the failures it left} -body {
        lassign [case_entries] rows left
        set lines [split [gomid::pending::text $rows $left tests/cases/spec/case.tcl case/report.json] \n]
        list [lindex $lines 1] [llength [lsearch -all $lines "# Left failing, with no row: *"]] \
            [regexp {^phase_shifter_case:spec:mean_gain +the design of } [lindex $lines 6]] [lindex $lines end]
    } -result {{# Written by gomid pending (lib/gomid/pending.tcl) from case/report.json. Do not edit.} 4 1 {}}

    test pending-bad-1 {a missing report fails} -body {
        variable cases
        gomid::pending::read_report [file join $cases no_such.json]
    } -returnCodes error -match glob -result {sign-off report *no_such.json cannot be read*}

    test pending-bad-2 {a garbled report fails} -body {
        variable cases
        gomid::pending::read_report [file join $cases garbled.json]
    } -returnCodes error -match glob -result {sign-off report *garbled.json is not a JSON object}

    test pending-bad-3 {a report of a partial run fails} -body {
        variable cases
        gomid::pending::read_report [file join $cases partial.json]
    } -returnCodes error -match glob -result {*has the verdict 'PARTIAL', not that of a whole run}

    test pending-bad-4 {a report made with a pending list fails, so no row carries itself over} -body {
        variable cases
        gomid::pending::read_report [file join $cases listed.json]
    } -returnCodes error -match glob -result {*was made with a list of open items (spec:mean_gain is on it)*}

    test pending-bad-5 {a report without its spec check fails} -body {
        variable cases
        gomid::pending::read_report [file join $cases no_spec.json]
    } -returnCodes error -match glob -result {*has no spec check with its items}

    test pending-bad-6 {a missing committed list fails} -body {
        variable cases
        gomid::pending::read_list [file join $cases no_such_pending]
    } -returnCodes error -match glob -result {pending list *no_such_pending cannot be read*}

    test pending-step-1 {the pending step without a first run's report stops and writes nothing} -body {
        variable repo
        variable second
        set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gomid_pending_[pid]]
        file mkdir $outside
        file copy -force $second [file join $outside pending_without_run.tcl]
        set code [catch {exec tclsh [file join $repo bin gomid] pending -spec [file join $outside pending_without_run.tcl]} message]
        list $code [regexp {phase_shifter_pending_without_run.first/report.json cannot be read} $message] \
            [file exists [file join $repo build pending_without_run]]
    } -cleanup {
        file delete -force $outside
    } -result {1 1 0}

    # A specification outside the project named NAME, with the case report as its first run's report under name
    proc step_case {name reported} {
        variable repo
        variable second
        variable cases
        set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gomid_pending_[pid]]
        file mkdir $outside
        file copy -force $second [file join $outside $name.tcl]
        set folder [file join $repo build signoff phase_shifter_$name.first]
        file mkdir $folder
        set channel [open [file join $cases report.json]]
        set text [string map [list phase_shifter_case $reported] [read $channel]]
        close $channel
        set channel [open [file join $folder report.json] w]
        puts -nonewline $channel $text
        close $channel
        puts "pending: gomid pending -spec [file join $outside $name.tcl]"
        set code [catch {exec tclsh [file join $repo bin gomid] pending -spec [file join $outside $name.tcl]} message]
        file delete -force $outside $folder
        return [list $code $message]
    }

    test pending-step-2 {the pending step refuses the report of another configuration} -body {
        variable repo
        lassign [step_case pending_other phase_shifter_case] code message
        list $code [regexp {is the report of phase_shifter_case, not of phase_shifter_pending_other} $message] \
            [file exists [file join $repo build pending_other]]
    } -result {1 1 0}

    test pending-step-3 {the pending step writes the list under the specification's folder, keyed by its configuration} -body {
        variable repo
        lassign [step_case pending_own phase_shifter_pending_own] code message
        set channel [open [file join $repo build pending_own signoff pending]]
        set text [read $channel]
        close $channel
        set committed [gomid::pending::read_list [file join $repo signoff pending]]
        set planned [llength [lmap row $gomid::pending::plan {expr {[dict exists $committed $row] ? $row : [continue]}}]]
        list $code [regexp -all -line {^phase_shifter_pending_own:spec:} $text] \
            [expr {[regexp -all -line {^gomid:} $text] == $planned}] \
            [regexp -all -line {^# Left failing, with no row: } $text] [regexp {left failing, with no row: drc:cap_bank} $message]
    } -cleanup {
        file delete -force [file join $repo build pending_own]
    } -result {0 3 1 3 1}

    # Predicted misses

    test predicted-1 {a prediction just past each limit prints each row with its margin} -body {
        gomid::config::misses [second_rows] [near_limits 0.01]
    } -result {{row rms_phase_error: predicted 7.01 deg at slow misses the maximum of 7 deg by 0.01 deg} {row rms_gain_error: predicted 1.01 dB at slow misses the maximum of 1 dB by 0.01 dB} {row mean_gain: predicted -10.01 dB at slow misses the minimum of -10 dB by 0.01 dB} {row supply_current: predicted 6.01 mA at slow misses the maximum of 6 mA by 0.01 mA} {row filter_phase_balance: predicted 4.01 deg at slow misses the maximum of 4 deg by 0.01 deg} {row filter_amplitude_balance: predicted 1.01 dB at slow misses the maximum of 1 dB by 0.01 dB} {stretch row rms_phase_error_stretch: predicted 7.01 deg at slow misses the maximum of 4 deg by 3.01 deg}}

    test predicted-2 {a prediction just inside each limit prints none of the binding rows} -body {
        gomid::config::misses [second_rows] [near_limits -0.01]
    } -result {{stretch row rms_phase_error_stretch: predicted 6.99 deg at slow misses the maximum of 4 deg by 2.99 deg}}

    test predicted-3 {a miss smaller than the printed decimals is printed with the decimals it needs} -body {
        gomid::config::misses [second_rows] [dict create fast {states.mean_gain_10ghz_db -10.001}]
    } -result {{row mean_gain: predicted -10.001 dB at fast misses the minimum of -10 dB by 0.001 dB}}

    test predicted-4 {a row of one corner judges no other corner} -body {
        set row [dict create name model_gain_difference figure model.gain_difference_db max 0.5 unit dB stretch 0 corners tt]
        gomid::config::misses [list $row] [dict create tt {model.gain_difference_db 0.4} slow {model.gain_difference_db 0.9}]
    } -result {}

    test predicted-5 {the sizing's figures reach the rows under the bench figure names} -body {
        set design [dict create modulator [dict create predicted [dict create slow \
            {rms_phase_error_deg 2.4 rms_gain_error_db 0.96 mean_gain_10ghz_db -10.22 supply_current_ma 5.09 phase_errors {} gain_errors {}}]] \
            predicted [dict create slow {s21_middle_db -2.78 s11_db -6.48 phase_error 1.06 amplitude_error 0.112}]]
        gomid::flow::predictions $design
    } -result {slow {states.rms_phase_error_deg 2.4 states.rms_gain_error_db 0.96 states.mean_gain_10ghz_db -10.22 states.supply_current_ma 5.09 filter.iq_phase_error_deg 1.06 filter.iq_amplitude_error_db 0.112}}

    test predicted-bad-1 {a spec row with a limit that is not a number fails} -body {
        gomid::config::rows edited.limits.toml "\[\[spec\]\]\nname = \"mean_gain\"\nfigure = \"states.mean_gain_10ghz_db\"\nmin = \"-10\"\n"
    } -returnCodes error -result {limits edited.limits.toml: spec row mean_gain has min '"-10"', which is not a number}

    test predicted-bad-2 {a spec row without its figure fails} -body {
        gomid::config::rows edited.limits.toml "\[\[spec\]\]\nname = \"mean_gain\"\nmin = -10\n"
    } -returnCodes error -result {limits edited.limits.toml: the spec row at line 1 has no figure}

    # Band in the generated limits

    test band-1 {the generated limits give the specification's band, middle, ranges in the rows' text} -body {
        variable repo
        variable second
        set locked [gomid::config::read_locked [file join $repo signoff phase_shifter.limits.toml]]
        set text [gomid::config::limits $locked [gomid::spec::read $second] nine_to_eleven.tcl]
        list [llength [regexp -all -inline {from 9 to 11 GHz} $text]] [regexp {8 to 12 GHz|-40|125 C|1\.08 to|1\.32 V} $text] \
            [regexp -line {^about = "mean transducer gain of the 32 states at 10 GHz"$} $text] \
            [regexp -line {^about = "spread of the state 0 gain at 10 GHz over -20 to 85 C and 1.14 to 1.26 V"$} $text] \
            [regexp -line {^about = "spread of the DAC reference current over -20 to 85 C relative to its mean"$} $text]
    } -result {4 0 1 1 1}

    test band-2 {the default specification's limits stay the locked text byte for byte} -body {
        variable repo
        set locked [gomid::config::read_locked [file join $repo signoff phase_shifter.limits.toml]]
        string equal [gomid::config::limits $locked [gomid::spec::read [file join $repo specs xband.tcl]] specs/xband.tcl] \
            [lindex $locked 1]
    } -result 1

    test band-3 {another band, middle, ranges and bit count are written in the rows' text} -body {
        set spec [dict merge [gomid::spec::defaults] {band {7.5e9 12.5e9} supply {1.1 1.2 1.3} temperature {0 27 70} bits 4}]
        gomid::config::Reword {about = "spread of the 32 state gains at 10 GHz from 8 to 12 GHz over -40 to 125 C and 1.08 to 1.32 V"} $spec
    } -result {about = "spread of the 16 state gains at 10 GHz from 7.5 to 12.5 GHz over 0 to 70 C and 1.1 to 1.3 V"}
}

namespace delete ::gomid::test::pending
tcltest::cleanupTests
