# Command line and build folders

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join $root lib]]
}
package require gomid
set gomid [file join $root bin gomid]
set second [file join $root tests cases spec nine_to_eleven.tcl]

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The work tree as git sees it, with a hash of every tracked file, to tell whether a step wrote outside build/
proc tracked_state {} {
    set files {}
    foreach file [split [exec git -C $::root ls-files] \n] {
        if {[file isfile [file join $::root $file]]} {
            lappend files $file
        }
    }
    set hashes [exec git -C $::root hash-object --stdin-paths << [join $files \n]]
    return [list [exec git -C $::root status --porcelain] $hashes]
}

# Generated limits of a specification from the locked copy or a text in its place
proc generated_limits {specfile {text ""}} {
    set locked [gomid::config::read_locked [file join $::root signoff phase_shifter.limits.toml]]
    if {$text ne ""} {
        set locked [list edited.limits.toml $text]
    }
    return [gomid::config::limits $locked [gomid::spec::read $specfile] [file tail $specfile]]
}

# Corners as name, vdd and temp, and the supply_current max, of a limits text
proc corners_and_current {text} {
    set found {}
    foreach {- name vdd temp} [regexp -all -inline {\[\[corner\]\]\nname = "(\w+)"\n(?:\w+ = \S+\n)*?vdd = (\S+)\ntemp = (\S+)} $text] {
        lappend found $name $vdd $temp
    }
    regexp {name = "supply_current"\n(?:\w+ = [^\n]*\n)*?max = (\S+)} $text -> current
    lappend found supply_current $current
    return $found
}

# Bad specifications and options

test flow-bad-spec-1 {a bad specification stops the step, names the key and writes nothing} -body {
    file delete -force [file join $root build unknown_key]
    set before [tracked_state]
    set code [catch {exec tclsh $gomid size -spec [file join $root tests cases spec unknown_key.tcl]} message]
    list $code [regexp {unknown key} $message] [file exists [file join $root build unknown_key]] \
        [string equal $before [tracked_state]]
} -result {1 1 0 1}

test flow-bad-spec-2 {a kit that is not installed stops the netlist step and writes nothing} -body {
    file delete -force [file join $root build nokit]
    set before [tracked_state]
    set code [catch {exec tclsh $gomid netlist -spec [file join $root tests cases spec nokit.tcl]} message]
    list $code [regexp {'nokit'} $message] [file exists [file join $root build nokit]] \
        [string equal $before [tracked_state]]
} -result {1 1 0 1}

test flow-option-1 {an unknown option is refused} -body {
    catch {exec tclsh $gomid size -speck specs/xband.tcl} message
    regexp {unknown option '-speck'} $message
} -result 1

test flow-jobs-1 {a pool size that is not a positive count is refused} -body {
    catch {exec tclsh $gomid size -j 0} message
    regexp {positive count} $message
} -result 1

# Build folders

test flow-folder-1 {each specification has a folder of its own under build/} -body {
    list [gomid::flow::folder specs/xband.tcl] [gomid::flow::path $second cells quad_filter.spice] \
        [gomid::flow::folder /elsewhere/x.band.tcl]
} -result {build/xband build/nine_to_eleven/cells/quad_filter.spice build/x.band}

test flow-folder-2 {a file name that cannot name a folder, or names one kept for other tools, is refused} -body {
    list [catch {gomid::flow::folder "specs/my spec.tcl"} one] [string match {*cannot name a build folder*} $one] \
        [catch {gomid::flow::folder specs/signoff.tcl} two] [string match {*build/signoff*} $two]
} -result {1 1 1 1}

test flow-folder-3 {a step's sizing runs its trials and its ngspice runs in the folder of its specification} -body {
    set saved [gomid::ngspice::root]
    gomid::flow::size $second
    list [file isdirectory [file join $root build nine_to_eleven tune pass2]] [gomid::ngspice::root]
} -cleanup {
    gomid::ngspice::root $saved
} -result [list 1 [file join $root build nine_to_eleven runs]]

test flow-label-1 {a specification is named relative to the root inside the project, by its file name outside} -body {
    list [gomid::flow::label specs/xband.tcl] [gomid::flow::label [file join $root specs xband.tcl]] \
        [gomid::flow::label /elsewhere/other.tcl]
} -result {specs/xband.tcl specs/xband.tcl other.tcl}

# Committed views

# Limits and configuration

test flow-limits-1 {the default specification writes the locked limits byte for byte} -body {
    puts "flow: gomid netlist -spec specs/xband.tcl"
    exec tclsh $gomid netlist -spec specs/xband.tcl
    set built [file join $root build xband signoff phase_shifter_xband.limits.toml]
    string equal [contents $built] [contents [file join $root signoff phase_shifter.limits.toml]]
} -result 1

test flow-limits-2 {a second specification's corners and current row} -body {
    set text [generated_limits $second]
    list [string match "# Phase shifter specification\n# Written by gomid netlist*" $text] [corners_and_current $text]
} -result {1 {tt 1.2 27 slow 1.14 85 fast 1.26 -20 supply_current 6}}

test flow-limits-3 {the default specification's corners and current row, read back the same way} -body {
    corners_and_current [generated_limits [file join $root specs xband.tcl]]
} -result {tt 1.2 27 slow 1.08 125 fast 1.32 -40 supply_current 8}

test flow-limits-bad-1 {a locked copy without the fast corner fails} -body {
    set text [contents [file join $root signoff phase_shifter.limits.toml]]
    regsub {\[\[corner\]\]\nname = "fast"\n[^\[]*} $text {} text
    generated_limits $second $text
} -returnCodes error -result {locked limits edited.limits.toml have no corner 'fast'}

test flow-limits-bad-2 {a locked copy without the supply_current row fails} -body {
    set text [contents [file join $root signoff phase_shifter.limits.toml]]
    regsub {name = "supply_current"} $text {name = "supply_power"} text
    generated_limits $second $text
} -returnCodes error -result {locked limits edited.limits.toml have no spec row supply_current}

test flow-limits-bad-3 {a garbled locked copy fails and names the line} -body {
    set text [contents [file join $root signoff phase_shifter.limits.toml]]
    regsub {\nvdd = 1.08\n} $text "\nvdd = 1.08 V\n" text
    generated_limits $second $text
} -returnCodes error -match glob -result {locked limits edited.limits.toml line * is not a TOML key and value on one line: vdd = 1.08 V}

test flow-limits-bad-4 {a corner without its supply fails} -body {
    set text [contents [file join $root signoff phase_shifter.limits.toml]]
    regsub {\nvdd = 1.2\n} $text "\n" text
    generated_limits $second $text
} -returnCodes error -result {locked limits edited.limits.toml: corner 'tt' has no vdd}

test flow-limits-bad-5 {a missing locked copy fails} -body {
    gomid::config::read_locked [file join $root signoff no_such.limits.toml]
} -returnCodes error -match glob -result {locked limits *no_such.limits.toml cannot be read*}

# A second specification, through extraction

test flow-second-1 {a second specification writes only under build/nine_to_eleven and changes no tracked file} -body {
    set folder [file join $root build nine_to_eleven]

    # Keep the sizing of flow-folder-3 and its tables, which take minutes, and make the rest again
    foreach part [glob -nocomplain -directory $folder *] {
        if {[file tail $part] ni {design gmid runs tune}} {
            file delete -force $part
        }
    }
    set before [tracked_state]
    foreach step {netlist layout extract} {
        puts "flow: gomid $step -spec tests/cases/spec/nine_to_eleven.tcl"
        exec tclsh $gomid $step -spec $second
    }
    set missing {}
    foreach file {design/sizing.tcl design/quad_filter.json cells/quad_filter.spice models/spiral.inc
            benches/filter.sp gds/quad_filter.gds extract/quad_filter.spice cells/cap_bank.spice
            cells/vector_modulator.spice design/bank_table.txt benches/banks.sp gds/cap_bank.gds
            gds/vector_modulator.gds extract/vector_modulator.spice
            signoff/phase_shifter_nine_to_eleven.limits.toml signoff/phase_shifter_nine_to_eleven.toml} {
        if {![file isfile [file join $folder $file]]} {
            lappend missing $file
        }
    }
    list [string equal $before [tracked_state]] $missing
} -result {1 {}}

test flow-second-2 {the second specification's filter bench takes its band and port impedance, loaded by its modulator} -body {
    set bench [contents [file join $root build nine_to_eleven benches filter.sp]]
    list [regexp -line {^ac lin 41 9e9 11e9$} $bench] [regexp -line {^Rportinp srcp portinp 60$} $bench] \
        [regexp -line {^Rportinn srcn portinn 60$} $bench] [regexp -line {^Xmodulator ip in qp qn } $bench] \
        [regexp -all -line {^Cload} $bench]
} -result {1 1 1 1 0}

test flow-second-3 {the second specification's configuration is its own, its paths from build/nine_to_eleven} -body {
    set folder [file join $root build nine_to_eleven]
    set text [contents [file join $folder signoff phase_shifter_nine_to_eleven.toml]]

    # Every file it names, read from the folder that signoff runs in
    set missing {}
    set paths [regexp -all -inline -line {^(?:include|layout|schematic|extracted|deck) = "([^"]*)"$} $text]
    lappend paths - [lindex [regexp -inline -line {^include = \["([^"]*)"\]$} $text] 1]
    foreach {- path} $paths {
        foreach cell {quad_filter cap_bank vector_modulator} {
            set file [string map [list "{cell}" $cell] $path]
            if {![file isfile [file join $folder $file]] && $file ni $missing} {
                lappend missing $file
            }
        }
    }
    foreach {- script} [regexp -all -inline -line {^post = "tclsh ([^"\s]+)} $text] {
        if {![file isfile [file join $folder $script]]} {
            lappend missing $script
        }
    }
    list [regexp -all -line {^include = "} $text] \
        [regexp -line {^include = "signoff/phase_shifter_nine_to_eleven.limits.toml"$} $text] \
        [regexp {\[\[(fault|rebuilt)\]\]} $text] [llength $paths] $missing \
        [regexp -line {^post = "tclsh ../../benches/filter_post.tcl 9e9 11e9 60"$} $text] \
        [regexp -line {^post = "tclsh ../../benches/compression_post.tcl 10e9 60 3"$} $text]
} -result {1 1 0 20 {} 1 1}

test flow-headers-1 {headers of the written files hold no absolute path} -body {
    set found {}
    foreach file [glob -directory [file join $root build nine_to_eleven] */*.tcl */*.spice */*.lib */*.sp */*.toml] {
        set head [join [lrange [split [contents $file] \n] 0 3] \n]
        if {[string first $root $head] >= 0 || [regexp {from /} $head]} {
            lappend found $file
        }

        # The own extraction is written by layout/extract.py, which is not told the specification
        if {[string first tests/cases/spec/nine_to_eleven.tcl $head] < 0 && [file tail [file dirname $file]] ne "extract"} {
            lappend found "$file does not name its specification"
        }
    }
    set found
} -result {}

test flow-headers-2 {a specification outside the project is named by its file name alone} -body {
    set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gomid_flow_[pid]]
    file mkdir $outside
    file copy -force $second [file join $outside flow_outside.tcl]

    # Take the second specification's sizing, which is the same, so that only the netlist step runs
    file mkdir [file join $root build flow_outside]
    file copy -force [file join $root build nine_to_eleven design] [file join $root build flow_outside]
    puts "flow: gomid netlist -spec [file join $outside flow_outside.tcl]"
    exec tclsh $gomid netlist -spec [file join $outside flow_outside.tcl]
    set found {}
    foreach file [glob -directory [file join $root build flow_outside] */*.tcl */*.spice */*.lib */*.sp */*.toml] {
        set head [join [lrange [split [contents $file] \n] 0 3] \n]
        if {[string first $outside $head] >= 0 || [string first $root $head] >= 0
                || [string first "from flow_outside.tcl" $head] < 0} {
            lappend found [file tail $file]
        }
    }
    set found
} -cleanup {
    file delete -force $outside [file join $root build flow_outside]
} -result {}

cleanupTests
