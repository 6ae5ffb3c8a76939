# Substrate ring check

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout ring_check.py]
set generator [file join $root tests cases layout ring make_cases.py]

# Keep temporary folders under build/ when the file runs alone
if {[file normalize [temporaryDirectory]] eq [file normalize [pwd]]} {
    file mkdir [file join $root build tests tmp]
    configure -tmpdir [file join $root build tests tmp]
}

# The Pythons to run the check under: the flow's own ($PYTHON_EXE, else the first python3 on PATH), which must
# import klayout, then every other python3 on PATH that does; one interpreter reached by two names runs once
proc pythons {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)]} {
        lappend candidates $::env(PYTHON_EXE) 1
    }
    foreach folder [split $::env(PATH) :] {
        set exe [file join $folder python3]
        if {$folder ne "" && [file isfile $exe] && [file executable $exe]} {
            lappend candidates $exe [expr {[llength $candidates] == 0}]
        }
    }
    set found {}
    set seen {}
    set missing {}
    foreach {exe required} $candidates {
        if {[catch {exec $exe -c {import os, sys, klayout.db; print(os.path.realpath(sys.executable), klayout.db.__version__)} 2>@1} answer]} {
            if {$required} {
                lappend missing "$exe does not import klayout: [lindex [split [string trim $answer] \n] end]"
            } else {
                puts "ring: $exe does not import klayout, not used"
            }
            continue
        }
        lassign [split [string trim $answer]] real version
        if {$real in $seen} {
            continue
        }
        lappend seen $real
        lappend found $exe $version
    }
    if {[llength $missing]} {
        error [join $missing \n]
    }
    if {![llength $found]} {
        error "PYTHON_EXE is not set and there is no python3 on PATH"
    }
    return $found
}

# Write every case with the kit's PCells; a missing tool or kit is an error, never a skip
proc make_cases {folder} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # The kit's PyCell library writes its preprocessed sources to the temporary folder, so the run gets its own
    set ::env(TMPDIR) [file join $folder tmp]
    file mkdir $::env(TMPDIR)
    set start [clock milliseconds]
    set status [catch {exec klayout -zz -r $::generator -rd out=$folder -rd large=1 2>@1} output]
    puts [format "ring: cases written in %.2f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [list $status $output]
}

# Run the check; the exit code, the last line, the whole output and the time taken
proc ring_check {args} {
    set start [clock milliseconds]
    set status [catch {exec $::python $::check {*}$args 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "ring_check.py did not run: $output"
        }
        set code [lindex $reason 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set last [lindex [split [string trimright $output \n] \n] end]
    puts [format "ring: KLayout %s, %s -> exit %d, '%s' in %.2f s" $::klayout [lmap argument $args {file tail $argument}] $code $last $seconds]
    return [list $code $last $output $seconds]
}

proc case {name} {
    return [file join $::folder $name.gds]
}

proc outcome {name} {
    return [lrange [ring_check [case $name] ring_case] 0 1]
}

set folder [makeDirectory ring_cases]

test ring-make-1 {the generator writes every case} -body {
    puts "ring: writing the cases into $folder"
    lassign [make_cases $folder] status output
    if {$status} {
        error "make_cases.py failed: $output"
    }
    lmap name {closed gap gap_tiny no_ring floating no_label gate_outside via_stack top_stack nwell poly_across
        poly_on_ring no_gates bare_under bare_over drawn metal_cut kissing nested outer_tied inner_tied two_left two_right
        garbled truncated large large_broken} {
        file exists [case $name]
    }
} -result [lrepeat 27 1]

test ring-python-1 {the flow's Python imports klayout} -body {
    set pythons [pythons]
    foreach {exe version} $pythons {
        puts "ring: check runs under $exe (KLayout $version)"
    }
    expr {[llength $pythons] > 0}
} -result 1

# Every case under every Python found; the names of the flow's own Python are plain, the others' carry the version
if {[catch pythons pythons]} {
    set pythons {}
}
foreach {python klayout} $pythons {
    set suffix [expr {$python eq [lindex $pythons 0] ? "" : "@$klayout"}]
    puts "ring: cases under $python, KLayout $klayout"

    # Rings that pass
    test ring-pass-1$suffix {a closed ptap1 ring around two nmos, tied on Metal1, passes} -body {
        outcome closed
    } -result {0 {ring: pass}}

    test ring-pass-2$suffix {a ring tied to vss through Via1 and a label on Metal2 passes} -body {
        outcome via_stack
    } -result {0 {ring: pass}}

    test ring-pass-3$suffix {a ring tied to vss through a stack up to a label on TopMetal2 passes} -body {
        outcome top_stack
    } -result {0 {ring: pass}}

    test ring-pass-4$suffix {a drawn ring of Activ, pSD, Cont and Metal1 passes} -body {
        outcome drawn
    } -result {0 {ring: pass}}

    test ring-pass-5$suffix {an inner ring around some gates inside the outer ring passes} -body {
        outcome nested
    } -result {0 {ring: pass}}

    test ring-pass-6$suffix {of two rings around every gate the tied outer one is taken} -body {
        lassign [ring_check [case outer_tied] ring_case] code last output
        list $code $last [regexp -line {^ring \(0\.000, 0\.000; 40\.000, 30\.000\) um} $output]
    } -result {0 {ring: pass} 1}

    test ring-pass-7$suffix {of two rings around every gate the tied inner one is taken} -body {
        lassign [ring_check [case inner_tied] ring_case] code last output
        list $code $last [regexp -line {^ring \(3\.000, 3\.000; 37\.000, 27\.000\) um} $output]
    } -result {0 {ring: pass} 1}

    # Closed loop
    test ring-open-1$suffix {a ring with a 2 um gap fails and names the opening} -body {
        lassign [ring_check [case gap] ring_case] code last output
        list $code $last [regexp -line {^p\+ opening at \(20\.000, 29\.500\) um, 2\.000 x 1\.000 um$} $output]
    } -result {1 {ring: FAIL p+ ring open (closes across openings up to 2 um)} 1}

    test ring-open-2$suffix {a gap of two grid steps fails} -body {
        lassign [ring_check [case gap_tiny] ring_case] code last output
        list $code $last [regexp -line {^p\+ opening at \(20\.000, 29\.500\) um, 0\.010 x 1\.000 um$} $output]
    } -result {1 {ring: FAIL p+ ring open (closes across openings up to 0.2 um)} 1}

    test ring-open-3$suffix {a ring whose bars touch only at a corner fails} -body {
        lassign [ring_check [case kissing] ring_case] code last output
        list $code $last [regexp -line {^p\+ corner touch at \(39\.000, 29\.000\) um$} $output]
    } -result {1 {ring: FAIL p+ ring open (closes only where p+ shapes touch at a corner)} 1}

    test ring-open-4$suffix {GatPoly across the ring cuts it} -body {
        outcome poly_across
    } -result {1 {ring: FAIL p+ ring open (closes across openings up to 0.5 um)}}

    test ring-open-5$suffix {GatPoly over part of the ring's width leaves it closed and is no gate} -body {
        lassign [ring_check [case poly_on_ring] ring_case] code last output
        list $code $last [regexp -line {^GatPoly on the ring itself, not a gate at \(39\.800, 20\.250\) um} $output] \
            [regexp -line {^gates: 4, inside the ring: 4$} $output]
    } -result {0 {ring: pass} 1 1}

    test ring-none-1$suffix {a cell without a ring fails} -body {
        outcome no_ring
    } -result {1 {ring: FAIL no p+ (Activ and pSD outside NWell)}}

    test ring-none-2$suffix {a p+ ring inside NWell is no substrate ring} -body {
        outcome nwell
    } -result {1 {ring: FAIL no p+ (Activ and pSD outside NWell)}}

    # Contacts along the ring, each side of the limit
    test ring-reach-1$suffix {contacts 3.98 um apart pass} -body {
        outcome bare_under
    } -result {0 {ring: pass}}

    test ring-reach-2$suffix {contacts 4.02 um apart fail and the stretch is named} -body {
        lassign [ring_check [case bare_over] ring_case] code last output
        list $code $last [regexp -line {^ring stretch over 2 um from a tied contact at \(20\.000, 29\.500\) um, 0\.020 x 1\.000 um$} $output]
    } -result {1 {ring: FAIL ring contacts too sparse (1 stretches)} 1}

    # Tie to vss
    test ring-tie-1$suffix {a ring with vss on an unconnected shape fails} -body {
        outcome floating
    } -result {1 {ring: FAIL ring not tied to vss}}

    test ring-tie-2$suffix {a cell without a vss label fails} -body {
        outcome no_label
    } -result {1 {ring: FAIL no vss label on a metal of the top cell; ring not tied to vss}}

    test ring-tie-3$suffix {a ring whose Metal1 is in two halves, one tied, fails} -body {
        lassign [ring_check [case metal_cut] ring_case] code last output
        list $code $last [regexp -line {^ring Metal1 not tied to vss at \(30\.200, 15\.000\) um} $output]
    } -result {1 {ring: FAIL ring partly tied to vss (197 contacts loose); ring contacts too sparse (1 stretches)} 1}

    # Gates
    test ring-gate-1$suffix {an nmos beyond the ring fails with its two gates listed} -body {
        lassign [ring_check [case gate_outside] ring_case] code last output
        list $code $last [regexp -all -line {^gate outside the ring at \(42\.(405|915), 12\.500\) um} $output]
    } -result {1 {ring: FAIL 2 gates outside the ring} 2}

    test ring-gate-2$suffix {of two failing rings the one with more gates is reported, when it lies left} -body {
        lassign [ring_check [case two_left] ring_case] code last output
        list $code $last [regexp -all -line {^gate outside the ring at \(56\.(405|915), 14\.500\) um} $output]
    } -result {1 {ring: FAIL 2 gates outside the ring} 2}

    test ring-gate-3$suffix {of two failing rings the one with more gates is reported, when it lies right} -body {
        lassign [ring_check [case two_right] ring_case] code last output
        list $code $last [regexp -all -line {^gate outside the ring at \(16\.(405|915), 14\.500\) um} $output]
    } -result {1 {ring: FAIL 2 gates outside the ring} 2}

    test ring-gate-4$suffix {a ring around no gate fails} -body {
        outcome no_gates
    } -result {1 {ring: FAIL no gate in the cell}}

    # Inputs that cannot be checked
    test ring-input-1$suffix {bytes that are not GDS fail} -body {
        lassign [ring_check [case garbled] ring_case] code last
        list $code [string match "ring: FAIL cannot read *garbled.gds: *" $last]
    } -result {1 1}

    test ring-input-2$suffix {a GDS cut short fails} -body {
        lassign [ring_check [case truncated] ring_case] code last
        list $code [string match "ring: FAIL cannot read *truncated.gds: *" $last]
    } -result {1 1}

    test ring-input-3$suffix {a missing file fails} -body {
        lassign [ring_check [file join $folder no_such.gds] ring_case] code last
        list $code [string match "ring: FAIL no layout *no_such.gds" $last]
    } -result {1 1}

    test ring-input-4$suffix {a missing cell fails} -body {
        lassign [ring_check [case closed] nocell] code last
        list $code [string match "ring: FAIL *closed.gds has no cell nocell" $last]
    } -result {1 1}

    test ring-input-5$suffix {a call without a cell fails} -body {
        lrange [ring_check [case closed]] 0 1
    } -result {2 {ring: FAIL usage}}

    # A cell of 10,000 gates
    test ring-large-1$suffix {10,000 gates tied through 2,000 links pass} -body {
        lassign [ring_check [case large] ring_case] code last output
        list $code $last [regexp -line {^gates: 10000, inside the ring: 10000$} $output]
    } -result {0 {ring: pass} 1}

    test ring-large-2$suffix {the same cell with one link's via left out fails} -body {
        lassign [ring_check [case large_broken] ring_case] code last output
        list $code $last
    } -result {1 {ring: FAIL ring not tied to vss}}

    # The flow's modulator, which CI draws before the tests
    test ring-modulator-1$suffix {the drawn vector_modulator has a closed ring tied to vss around every gate} -body {
        set gds [file join $root build xband gds vector_modulator.gds]
        if {![file exists $gds]} {
            error "$gds is missing: the flow has not drawn the modulator"
        }
        lassign [ring_check $gds vector_modulator] code last output
        puts $output
        list $code $last
    } -result {0 {ring: pass}}
}

cleanupTests
