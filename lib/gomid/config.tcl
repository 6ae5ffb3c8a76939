# Sign-off limits and configuration of a specification

namespace eval gomid::config {
    namespace export read_locked limits configuration

    # The corners of the locked limits, and which end of the supply and temperature ranges each takes
    variable corners {
        tt   {vdd 1 temp 1}
        slow {vdd 0 temp 2}
        fast {vdd 2 temp 0}
    }
}

proc gomid::config::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID CONFIG $what] $message
}

proc gomid::config::read_locked {path} {
    if {[catch {open $path r} channel]} {
        Fail missing "locked limits $path cannot be read: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return [list $path $text]
}

# Number formats of the TOML values written
proc gomid::config::volts {value} {
    set text [format %.12g $value]
    if {![string match {*[.e]*} $text]} {
        append text .0
    }
    return $text
}

proc gomid::config::plain {value} {
    return [format %.12g $value]
}

# Read the locked limits line by line: the corners and the supply_current row, with the lines that hold their values
proc gomid::config::Scan {path text} {
    set entries {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> table]} {
            if {$current ne ""} {
                lappend entries $current
            }
            set current [dict create table $table first $number]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> table]} {
            if {$current ne ""} {
                lappend entries $current
            }
            set current [dict create table "\[$table\]" first $number]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $trimmed -> key value]
                || ![regexp {^("(?:[^"\\]|\\.)*"|'[^']*'|[-+]?[0-9][0-9_.eE+-]*|true|false|\[.*\]|\{.*\})\s*(#.*)?$} $value -> value]} {
            Fail garbled "locked limits $path line $number is not a TOML key and value on one line: $line"
        }
        if {$current eq ""} {
            continue
        }
        if {[dict exists $current keys $key]} {
            Fail garbled "locked limits $path line $number gives '$key' twice in one table"
        }
        dict set current keys $key [list $number $value]
    }
    if {$current ne ""} {
        lappend entries $current
    }
    return $entries
}

proc gomid::config::Value {entry key} {
    if {![dict exists $entry keys $key]} {
        return ""
    }
    return [lindex [dict get $entry keys $key] 1]
}

# Put a new value on a line, keeping the old text where the number is the same
proc gomid::config::Replace {linesName number value path} {
    upvar 1 $linesName lines
    set line [lindex $lines [expr {$number - 1}]]
    regexp {^(\s*[A-Za-z0-9_-]+\s*=\s*)(\S+)(.*)$} $line -> head old tail
    if {![string is double -strict $old]} {
        Fail garbled "locked limits $path line $number: '$old' is not a number"
    }
    if {$old == $value} {
        return
    }
    lset lines [expr {$number - 1}] $head$value$tail
}

# The locked limits with corners at the ends of the specification's ranges and its current budget
proc gomid::config::limits {locked spec source} {
    variable corners
    lassign $locked path text
    set supply [dict get $spec supply]
    set temperature [dict get $spec temperature]
    set lines [split $text \n]

    # Find the three corners and the current row
    set found {}
    set current_row {}
    foreach entry [Scan $path $text] {
        set table [dict get $entry table]
        set name [string trim [Value $entry name] \"']
        if {$table eq "corner"} {
            if {![dict exists $corners $name]} {
                Fail corner "locked limits $path: corner '$name' (line [dict get $entry first]) is none of [join [dict keys $corners] {, }], so the specification cannot place it"
            }
            if {[dict exists $found $name]} {
                Fail corner "locked limits $path: corner '$name' is given twice"
            }
            dict set found $name $entry
        } elseif {$table eq "spec" && $name eq "supply_current"} {
            if {$current_row ne ""} {
                Fail supply_current "locked limits $path: spec row supply_current is given twice"
            }
            set current_row $entry
        }
    }
    dict for {name ends} $corners {
        if {![dict exists $found $name]} {
            Fail corner "locked limits $path have no corner '$name'"
        }
        set entry [dict get $found $name]
        foreach key {vdd temp} {
            if {![dict exists $entry keys $key]} {
                Fail corner "locked limits $path: corner '$name' has no $key"
            }
        }
        Replace lines [lindex [dict get $entry keys vdd] 0] \
            [volts [lindex $supply [dict get $ends vdd]]] $path
        Replace lines [lindex [dict get $entry keys temp] 0] \
            [plain [lindex $temperature [dict get $ends temp]]] $path
    }
    if {$current_row eq ""} {
        Fail supply_current "locked limits $path have no spec row supply_current"
    }
    if {![dict exists $current_row keys max]} {
        Fail supply_current "locked limits $path: spec row supply_current has no max"
    }
    Replace lines [lindex [dict get $current_row keys max] 0] \
        [plain [expr {[dict get $spec current_budget] * 1e3}]] $path

    # A copy that differs from the lock says what wrote it, under the lock's title
    set result [join $lines \n]
    if {$result ne $text} {
        set lines [linsert $lines 1 \
            "# Written by gomid netlist (lib/gomid/config.tcl) from $source: the locked limits with its corners and current budget. Do not edit."]
        set result [join $lines \n]
    }
    return $result
}

# The sign-off configuration of a specification, its files all under build/NAME/
proc gomid::config::configuration {spec name source} {
    set folder build/$name
    lassign [dict get $spec band] low high
    set band "[gomid::netlist::number $low] [gomid::netlist::number $high] [gomid::netlist::number [dict get $spec port_impedance]]"
    set post "tclsh benches/filter_post.tcl $band"
    set tone [gomid::netlist::number [expr {($low + $high) / 2.0}]]
    set compression "tclsh benches/compression_post.tcl $tone [gomid::netlist::number [dict get $spec port_impedance]] [join $gomid::flow::driven]"
    return [join [list \
        "# Sign-off of the quad_filter, cap_bank and vector_modulator of $source" \
        "# Written by gomid netlist (lib/gomid/config.tcl) from $source. Do not edit." \
        "include = \"$folder/signoff/phase_shifter_$name.limits.toml\"" \
        "" \
        "\[library\]" \
        "cells = \[\"quad_filter\", \"cap_bank\", \"vector_modulator\"\]" \
        "layout = \"$folder/gds/{cell}.gds\"" \
        "schematic = \"$folder/cells/{cell}.spice\"" \
        "parasitics = \"rc\"" \
        "" \
        "\[\[cell\]\]" \
        "name = \"quad_filter\"" \
        "extracted = \"$folder/extract/quad_filter.spice\"" \
        "" \
        "\[\[cell\]\]" \
        "name = \"vector_modulator\"" \
        "extracted = \"$folder/extract/vector_modulator.spice\"" \
        "" \
        "\[spice\]" \
        "include = \[\"$folder/models/spiral.inc\"\]" \
        "" \
        "\[\[bench\]\]" \
        "name = \"filter\"" \
        "deck = \"$folder/benches/filter.sp\"" \
        "post = \"$post\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"states\"" \
        "deck = \"$folder/benches/states.sp\"" \
        "post = \"tclsh benches/states_post.tcl $band\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"compression\"" \
        "deck = \"$folder/benches/compression.sp\"" \
        "post = \"$compression\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"banks\"" \
        "deck = \"$folder/benches/banks.sp\"" \
        "post = \"tclsh benches/banks_post.tcl\"" \
        ""] \n]
}
