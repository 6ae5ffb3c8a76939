# gomid test runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]

set scratch [file join [file dirname $here] build tests tmp]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 \
    -verbose {start pass body skip error}
tcltest::configure {*}$argv

# Add each file's counts to the totals before tcltest clears them
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Total Passed Skipped Failed} {
        dict incr ::totals $kind $numTests($kind)
    }
}

# Listed misses: a test named in tests/misses may fail without failing the run, and must fail
set misses {}
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set channel [open $missfile]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        regexp {^(\S+)\s+(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}
set listed_missed {}
set listed_passed {}
rename tcltest::test tcltest::plain_test
proc tcltest::test {name args} {
    if {![dict exists $::misses $name]} {
        return [uplevel 1 [list tcltest::plain_test $name {*}$args]]
    }
    variable numTests
    set before $numTests(Failed)
    set passed_before $numTests(Passed)
    uplevel 1 [list tcltest::plain_test $name {*}$args]
    if {$numTests(Failed) > $before} {
        incr numTests(Failed) -1
        lappend ::listed_missed $name
        puts "listed miss: $name ([dict get $::misses $name])"
    } elseif {$numTests(Passed) > $passed_before} {
        lappend ::listed_passed $name
        puts "listed miss $name now passes: take it off tests/misses"
    }
}

# ngspice runs as many processes at once as the machine's processors that the tests may use
if {[catch {package require gomid} message]} {
    puts "package gomid does not load: $message"
}

# Pick the test files
set files {}
foreach pattern [tcltest::matchFiles] {
    foreach file [glob -nocomplain -directory [tcltest::testsDirectory] $pattern] {
        set skipped 0
        foreach skip [tcltest::skipFiles] {
            if {[string match $skip [file tail $file]]} {
                set skipped 1
            }
        }
        if {!$skipped && $file ni $files} {
            lappend files $file
        }
    }
}
set files [lsort $files]
puts "test files: [lmap file $files {file tail $file}]"
if {[llength $files] == 0} {
    puts stderr "no test files under [tcltest::testsDirectory]"
    exit 1
}

# Run each file in this interpreter
set broken {}
foreach file $files {
    puts "==== [file tail $file]"
    flush stdout
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "test file [file tail $file] stopped: $message"
        lappend broken [file tail $file]
        tcltest::cleanupTests
    }
}
if {$tcltest::numTests(Total) > 0} {
    tcltest::cleanupTests
}

# A file that stopped early counts as one more failure
set passed [dict get $totals Passed]
set failed [expr {[dict get $totals Failed] + [llength $broken] + [llength $listed_passed]}]
puts "files run: [lmap file $files {file tail $file}]"
puts "skipped: [dict get $totals Skipped]"
if {[llength $broken]} {
    puts "files that stopped: $broken"
}
puts "listed misses, not counted as failures: [llength $listed_missed] ($listed_missed)"
foreach name [dict keys $misses] {
    if {$name ni $listed_missed && $name ni $listed_passed && [llength $argv] == 0} {
        puts "listed miss $name did not run"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
