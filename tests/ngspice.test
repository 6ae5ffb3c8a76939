# ngspice runner tests

package require tcltest 2.5

namespace eval ::gomid::test::ngspice {
    namespace import ::tcltest::*

    variable repo [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $repo tests cases ngspice]
    if {[file join $repo lib] ni $::auto_path} {
        set ::auto_path [linsert $::auto_path 0 [file join $repo lib]]
    }
    package require gomid

    # Run into a fresh folder of its own
    variable savedRoot $::gomid::ngspice::buildRoot
    variable runs [file join $repo build tests ngspice]
    file delete -force $runs
    gomid::ngspice::root $runs

    proc contents {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc deck {name} {
        variable cases
        return [contents [file join $cases $name]]
    }

    # Replace text in a file in place
    proc rewrite {path from to} {
        set text [contents $path]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
    }

    # Names of the files that a run folder's inputs.key lists
    proc keyFiles {folder} {
        set files {}
        foreach line [split [contents [file join $folder inputs.key]] \n] {
            if {[lindex $line 0] eq "file"} {
                lappend files [file tail [lindex $line 2]]
            }
        }
        return $files
    }

    # Run jobs and return the error code and message, or the results
    proc outcome {jobs args} {
        if {[catch {gomid::ngspice::run $jobs {*}$args} message options]} {
            return [list [dict get $options -errorcode] $message]
        }
        return [list ok $message]
    }
}

# Run the tests in a frame of their own, so their variables stay local
apply {{} {
    variable repo
    variable cases
    variable runs
    variable savedRoot

    # Good runs

    test ngspice-1.1 {a kit deck runs and its measure is read} -body {
        set results [gomid::ngspice::run [list [dict create name good/rppd deck [deck rppd_op.sp] measures resistance]] -jobs 1]
        set result [dict get $results good/rppd]
        set resistance [dict get $result measures resistance]
        puts "    rppd 1 um x 10 um: $resistance ohm"
        list [dict get $result rc] [dict get $result folder] [expr {$resistance > 2000 && $resistance < 3500}]
    } -result [list 0 [file join $runs good rppd] 1]

    test ngspice-1.2 {the folder holds deck, log, exit code and the kit .spiceinit with one thread and a fixed seed} -body {
        set folder [file join $runs good rppd]
        set spiceinit [contents [file join $folder .spiceinit]]
        set kit [contents [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
        set lines [split [string trimright $spiceinit \n] \n]
        list [string equal -length [string length $kit] $kit $spiceinit] [lrange $lines end-1 end] \
            [lmap file {deck.sp run.log rc} {file isfile [file join $folder $file]}] \
            [file exists $folder.tmp]
    } -result {1 {{set num_threads=1} {set rndseed=1}} {1 1 1} 0}

    test ngspice-1.3 {a wrdata table is returned as an absolute path and reads as numbers} -body {
        set results [gomid::ngspice::run [list [dict create name good/response deck [deck response.sp] \
            measures gain_db outputs response.txt]] -jobs 1]
        set path [dict get $results good/response outputs response.txt]
        set table [gomid::ngspice::read_table $path]
        list [file pathtype $path] [llength $table] [llength [lindex $table 0]] \
            [expr {[dict get $results good/response measures gain_db] < 0}]
    } -result {absolute 31 2 1}

    test ngspice-1.4 {extra files are written beside the deck} -body {
        set results [gomid::ngspice::run [list [dict create name good/included deck [deck included.sp] \
            files [list divider.inc [deck divider.inc]] measures ratio]] -jobs 1]
        format %.3f [dict get $results good/included measures ratio]
    } -result 0.500

    test ngspice-1.5 {a pool of four jobs with two slots runs all four} -body {
        set jobs {}
        foreach length {4e-6 6e-6 8e-6 12e-6} {
            lappend jobs [dict create name pool/l$length deck [string map [list l=10e-6 l=$length] [deck rppd_op.sp]] \
                measures resistance]
        }
        set results [gomid::ngspice::run $jobs -jobs 2]
        set values [lmap name [dict keys $results] {dict get $results $name measures resistance}]
        puts "    rppd resistances: $values (at most $gomid::ngspice::peak at once)"
        list [dict size $results] $gomid::ngspice::peak [expr {$values eq [lsort -real $values]}]
    } -result {4 2 1}

    test ngspice-1.6 {the default pool is the processor count, with OMP_NUM_THREADS=1 set as the runs set it} -setup {
        set saved [array get ::env OMP_NUM_THREADS]
        set ::env(OMP_NUM_THREADS) 1
    } -body {
        set count [exec env -u OMP_NUM_THREADS nproc]
        set jobs {}
        foreach length {5e-6 7e-6 9e-6 11e-6} {
            lappend jobs [dict create name pool_default/l$length deck [string map [list l=10e-6 l=$length] [deck rppd_op.sp]] \
                measures resistance]
        }
        set results [gomid::ngspice::run $jobs]
        puts "    $count processors, at most $gomid::ngspice::peak runs at once"
        list [dict size $results] [expr {$gomid::ngspice::peak == min(4, $count)}]
    } -cleanup {
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    } -result {4 1}

    # Reuse of finished folders

    test ngspice-2.1 {an unchanged finished run is reused} -body {
        set marker [file join $runs good rppd marker]
        close [open $marker w]
        gomid::ngspice::run [list [dict create name good/rppd deck [deck rppd_op.sp] measures resistance]] -jobs 1
        file exists $marker
    } -result 1

    test ngspice-2.2 {a changed deck runs again} -body {
        set marker [file join $runs good rppd marker]
        set results [gomid::ngspice::run [list [dict create name good/rppd \
            deck [string map {l=10e-6 l=20e-6} [deck rppd_op.sp]] measures resistance]] -jobs 1]
        list [file exists $marker] [expr {[dict get $results good/rppd measures resistance] > 4000}]
    } -result {0 1}

    test ngspice-2.3 {a folder left half written is replaced} -body {
        set scratch [file join $runs good stale.tmp]
        file mkdir $scratch
        close [open [file join $scratch leftover] w]
        gomid::ngspice::run [list [dict create name good/stale deck [deck rppd_op.sp] measures resistance]] -jobs 1
        list [file exists $scratch] [file isfile [file join $runs good stale rc]]
    } -result {0 1}

    # Failing runs

    test ngspice-3.1 {an unknown subcircuit fails and names its folder} -body {
        lassign [outcome [list [dict create name bad/subckt deck [deck unknown_subckt.sp] measures resistance]] -jobs 1] \
            code message
        list $code [string match "*[file join $runs bad subckt]*" $message] [string match "*unknown subckt*" $message]
    } -result [list {GOMID NGSPICE bad/subckt} 1 1]

    test ngspice-3.2 {a failed meas fails the run though ngspice exits 0} -body {
        lassign [outcome [list [dict create name bad/meas deck [deck meas_fails.sp] measures gain_db]] -jobs 1] \
            code message
        set rc [string trim [contents [file join $runs bad meas rc]]]
        list $code $rc [string match "*[file join $runs bad meas]*failed!*" $message]
    } -result [list {GOMID NGSPICE bad/meas} 0 1]

    test ngspice-3.3 {a garbled wrdata table fails} -body {
        lassign [outcome [list [dict create name bad/garbled deck [deck garbled_output.sp] outputs response.txt]] -jobs 1] \
            code message
        list $code [string match "*[file join $runs bad garbled]*line 32 is not numbers*" $message]
    } -result [list {GOMID NGSPICE bad/garbled} 1]

    test ngspice-3.4 {a missing output file fails} -body {
        lassign [outcome [list [dict create name bad/missing deck [deck rppd_op.sp] outputs response.txt]] -jobs 1] \
            code message
        list $code [string match "*[file join $runs bad missing]*'response.txt' was not written*" $message]
    } -result [list {GOMID NGSPICE bad/missing} 1]

    test ngspice-3.5 {a missing measure fails} -body {
        lassign [outcome [list [dict create name bad/nomeasure deck [deck rppd_op.sp] measures gain_db]] -jobs 1] \
            code message
        list $code [string match "*measure 'gain_db' is not in run.log*" $message]
    } -result [list {GOMID NGSPICE bad/nomeasure} 1]

    test ngspice-3.6 {a measure of nan fails} -body {
        lassign [outcome [list [dict create name bad/nan deck [deck nan_measure.sp] measures resistance]] -jobs 1] \
            code message
        list $code [string match "*'nan', not a finite number*" $message]
    } -result [list {GOMID NGSPICE bad/nan} 1]

    test ngspice-3.7 {with several failures every job runs and every failed folder is listed} -body {
        set jobs [list \
            [dict create name mixed/good deck [deck rppd_op.sp] measures resistance] \
            [dict create name mixed/subckt deck [deck unknown_subckt.sp]] \
            [dict create name mixed/meas deck [deck meas_fails.sp]]]
        lassign [outcome $jobs -jobs 2] code message
        list $code [string match "*2 of 3 runs failed*mixed/subckt*mixed/meas*" $message] \
            [lmap name {good subckt meas} {file isfile [file join $runs mixed $name rc]}]
    } -result [list {GOMID NGSPICE mixed/subckt} 1 {1 1 1}]

    # Setup errors stop before any run

    test ngspice-4.1 {unset PDK_ROOT stops before any folder is written} -body {
        set saved $::env(PDK_ROOT)
        unset ::env(PDK_ROOT)
        try {
            lassign [outcome [list [dict create name setup/nopdk deck [deck rppd_op.sp]]]] code message
        } finally {
            set ::env(PDK_ROOT) $saved
        }
        list $code [string match "*PDK_ROOT is not set*" $message] [file exists [file join $runs setup]]
    } -result {{GOMID NGSPICE setup} 1 0}

    test ngspice-4.2 {no ngspice on PATH stops before any folder is written} -body {
        set empty [file join $runs empty-bin]
        file mkdir $empty
        set saved $::env(PATH)
        set ::env(PATH) $empty
        try {
            lassign [outcome [list [dict create name setup/noprogram deck [deck rppd_op.sp]]]] code message
        } finally {
            set ::env(PATH) $saved
        }
        list $code [string match "*no executable 'ngspice' on PATH*" $message] [file exists [file join $runs setup]]
    } -result {{GOMID NGSPICE setup} 1 0}

    test ngspice-4.3 {a run name that climbs out of the root is refused} -body {
        outcome [list [dict create name ../escape deck [deck rppd_op.sp]]]
    } -result {{GOMID NGSPICE ../escape} {ngspice: run name '../escape' has a bad part '..'}}

    test ngspice-4.4 {run names that would nest one folder in another are refused} -body {
        outcome [list [dict create name nest deck [deck rppd_op.sp]] [dict create name nest/inner deck [deck rppd_op.sp]]]
    } -result {{GOMID NGSPICE nest/inner} {ngspice: run 'nest/inner' and run 'nest' would nest one folder in the other}}

    # Log and table readers

    test ngspice-5.1 {measures reads every name = number line and the last value wins} -body {
        set values [gomid::ngspice::measures [file join $cases measures_log.txt]]
        list [dict get $values gain_db] [dict get $values vmax] [dict exists $values z] [dict exists $values f3]
    } -result {-6.63662e+00 7.179830e-01 0 0}

    test ngspice-5.2 {read_table returns rows of doubles and skips blank lines} -body {
        gomid::ngspice::read_table [file join $cases table_good.txt]
    } -result {{100000000.0 -0.000171449205} {1000000000.0 -16.0722353} {10000000000.0 -35.0}}

    test ngspice-5.3 {read_table names the file on a text line} -body {
        gomid::ngspice::read_table [file join $cases table_text.txt]
    } -returnCodes error -match glob -result {table *table_text.txt line 2 is not numbers: Index frequency}

    test ngspice-5.4 {read_table refuses nan} -body {
        gomid::ngspice::read_table [file join $cases table_nan.txt]
    } -returnCodes error -match glob -result {table *table_nan.txt line 2 is not numbers*}

    test ngspice-5.5 {the error lines of real ngspice 45 logs are all found} -body {
        set found [gomid::ngspice::log_errors [file join $cases errors_log.txt]]
        set missed {}
        foreach fragment {
            {unknown subckt: xr1}
            {could not find a valid modelname}
            {RHS "v(other)*2" invalid}
            {no such vector as v(nonode)}
            {vector q is not available}
            {foo: no such command available}
            {unknown parameter (foo)}
            {Timestep too small}
            {op simulation(s) aborted}
            {Could not find include file nothere.lib}
            {Expression err: 1/(2}
            {Undefined parameter [a]}
            {Unable to find definition of model}
            {Unknown model type unkty}
            {meas tran t1 trig v(out) val=0.1 rise=1 targ v(out) val=5 rise=1 failed!}
            {Can't evaluate "log(-1)"}
            {section definition res_nosuch not found}
        } {
            set seen 0
            foreach line $found {
                if {[string first $fragment $line] >= 0} {
                    set seen 1
                }
            }
            if {!$seen} {
                lappend missed $fragment
            }
        }
        list $missed [lsearch -all -glob $found "*Circuit:*"]
    } -result {{} {}}

    test ngspice-5.6 {clean ngspice 45 logs show no error lines} -body {
        gomid::ngspice::log_errors [file join $cases clean_log.txt]
    } -result {}

    # Reuse key: files outside the run folder and the ngspice version

    # Copy the reuse inputs into a kit folder of the test's own, where they can be changed
    set kit [file join $runs kit]
    file mkdir $kit
    foreach file {outer.inc inner.inc parts.lib leaf.inc} {
        file copy -force [file join $cases reuse $file] $kit
    }
    set divider [string map [list KIT $kit] [deck reuse/divider.sp]]
    set dividerJob [dict create name reuse/divider deck $divider measures ratio]

    test ngspice-6.1 {the key lists the nested include, the library section's include and the kit, not an uncalled section} -body {
        set results [gomid::ngspice::run [list $dividerJob] -jobs 1]
        set folder [file join $runs reuse divider]
        set files [keyFiles $folder]
        puts "    inputs.key: $files"
        list [format %.3f [dict get $results reuse/divider measures ratio]] \
            [lmap file {outer.inc inner.inc parts.lib leaf.inc cornerRES.lib resistors_mod.lib psp103.osdi nowhere.lib} \
                {expr {$file in $files}}] \
            [llength [lsearch -all -inline [split [contents [file join $folder inputs.key]] \n] missing*]]
    } -result {0.500 {1 1 1 1 1 1 1 0} 0}

    test ngspice-6.2 {an unchanged run with its included files unchanged is reused} -body {
        set marker [file join $runs reuse divider marker]
        close [open $marker w]
        gomid::ngspice::run [list $dividerJob] -jobs 1
        file exists $marker
    } -result 1

    test ngspice-6.3 {a file included by an included file, changed at the same size and mtime, runs again} -body {
        set marker [file join $runs reuse divider marker]
        set inner [file join $kit inner.inc]
        set before [list [file size $inner] [file mtime $inner]]
        rewrite $inner {XR1 top mid 0 rppd w=1e-6 l=10e-6} {XR1 top mid 0 rppd w=1e-6 l=30e-6}
        file mtime $inner [lindex $before 1]
        set results [gomid::ngspice::run [list $dividerJob] -jobs 1]
        set ratio [dict get $results reuse/divider measures ratio]
        puts "    upper leg made three times longer: ratio $ratio"
        list [expr {[list [file size $inner] [file mtime $inner]] eq $before}] [file exists $marker] \
            [expr {$ratio > 0.24 && $ratio < 0.26}]
    } -result {1 0 1}

    test ngspice-6.4 {a file included in the called library section, when changed, runs again} -body {
        set marker [file join $runs reuse divider marker]
        close [open $marker w]
        rewrite [file join $kit leaf.inc] {lower = 10e-6} {lower = 30e-6}
        set results [gomid::ngspice::run [list $dividerJob] -jobs 1]
        set ratio [dict get $results reuse/divider measures ratio]
        list [file exists $marker] [expr {$ratio > 0.49 && $ratio < 0.51}]
    } -result {0 1}

    test ngspice-6.5 {a changed ngspice version line runs again, and the real one runs again after it} -body {
        set marker [file join $runs reuse divider marker]
        close [open $marker w]
        set wrapper [file join $runs wrapper ngspice]
        file mkdir [file dirname $wrapper]
        set channel [open $wrapper w]
        puts $channel "#!/bin/sh"
        puts $channel {if [ "$1" = "--version" ]; then echo "** ngspice-0 : gomid test wrapper"; fi}
        puts $channel "exec [list [lindex [auto_execok ngspice] 0]] \"\$@\""
        close $channel
        file attributes $wrapper -permissions 0755
        set saved $gomid::ngspice::program
        set gomid::ngspice::program $wrapper
        try {
            gomid::ngspice::run [list $dividerJob] -jobs 1
            set wrapped [lindex [split [contents [file join $runs reuse divider inputs.key]] \n] 2]
        } finally {
            set gomid::ngspice::program $saved
        }
        set first [file exists $marker]
        close [open $marker w]
        gomid::ngspice::run [list $dividerJob] -jobs 1
        list $first [file exists $marker] $wrapped
    } -result {0 0 {version {** ngspice-0 : gomid test wrapper}}}

    test ngspice-6.6 {a garbled key file is not reused and is written again} -body {
        set folder [file join $runs reuse divider]
        set marker [file join $folder marker]
        close [open $marker w]
        set good [contents [file join $folder inputs.key]]
        set channel [open [file join $folder inputs.key] w]
        puts -nonewline $channel [string map {0 1} $good]
        close $channel
        gomid::ngspice::run [list $dividerJob] -jobs 1
        list [file exists $marker] [expr {[contents [file join $folder inputs.key]] eq $good}]
    } -result {0 1}

    test ngspice-6.7 {a file beside the deck shadows the same name beside the including file, as ngspice reads it} -body {
        set results [gomid::ngspice::run [list [dict merge $dividerJob [dict create name reuse/shadow \
            files [list inner.inc [deck reuse/shadow.inc]]]]] -jobs 1]
        set ratio [dict get $results reuse/shadow measures ratio]
        set files [keyFiles [file join $runs reuse shadow]]
        list [expr {$ratio > 0.74 && $ratio < 0.76}] [expr {"inner.inc" in $files}] [expr {"outer.inc" in $files}]
    } -result {1 0 1}

    test ngspice-6.8 {a missing included file fails as a run, is keyed as missing and runs again} -body {
        set job [dict create name reuse/missing deck [string map [list KIT $kit] [deck reuse/missing.sp]]]
        lassign [outcome [list $job] -jobs 1] code message
        set folder [file join $runs reuse missing]
        close [open [file join $folder marker] w]
        lassign [outcome [list $job] -jobs 1] again
        set missing [lsearch -all -inline [split [contents [file join $folder inputs.key]] \n] missing*]
        list $code [string match "*$folder*nothere.inc*" $message] $again [file exists [file join $folder marker]] \
            $missing
    } -result [list {GOMID NGSPICE reuse/missing} 1 {GOMID NGSPICE reuse/missing} 0 \
        [list [list missing "include [file join $runs kit nothere.inc]"]]]

    test ngspice-6.9 {the key of a deck with a missing name is incomplete} -body {
        set inputs [dict create deck.sp [string map [list KIT $kit] [deck reuse/missing.sp]] \
            .spiceinit [contents [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]]
        dict get [gomid::ngspice::inputs_key [file join $runs reuse keyonly] $inputs] complete
    } -result 0

    test ngspice-6.10 {a program whose --version shows no version line stops before any folder is written} -body {
        set fake [file join $runs wrapper silent]
        set channel [open $fake w]
        puts $channel "#!/bin/sh"
        puts $channel "echo not a simulator"
        close $channel
        file attributes $fake -permissions 0755
        set saved $gomid::ngspice::program
        set gomid::ngspice::program $fake
        try {
            lassign [outcome [list [dict create name setup/silent deck [deck rppd_op.sp]]]] code message
        } finally {
            set gomid::ngspice::program $saved
        }
        list $code [string match "*silent --version' printed no ngspice-N version line*" $message] \
            [file exists [file join $runs setup]]
    } -result {{GOMID NGSPICE setup} 1 0}

    gomid::ngspice::root $savedRoot
    cleanupTests
} ::gomid::test::ngspice}

namespace delete ::gomid::test::ngspice
