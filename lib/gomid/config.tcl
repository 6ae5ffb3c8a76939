# Sign-off limits and configuration of a specification

namespace eval gomid::config {
    namespace export read_locked limits configuration rows misses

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

    # Put the specification's band, ranges and state count in each row's text
    foreach entry [Scan $path $text] {
        if {[dict get $entry table] ne "spec" || ![dict exists $entry keys about]} {
            continue
        }
        set index [expr {[lindex [dict get $entry keys about] 0] - 1}]
        lset lines $index [Reword [lindex $lines $index] $spec]
    }

    # A copy that differs from the lock says what wrote it, under the lock's title
    set result [join $lines \n]
    if {$result ne $text} {
        set lines [linsert $lines 1 \
            "# Written by gomid netlist (lib/gomid/config.tcl) from $source: the locked limits with its corners, current budget and band. Do not edit."]
        set result [join $lines \n]
    }
    return $result
}

# A row's text with the band, the middle of the band, the temperature and supply ranges and the state count of a
# specification in place of the locked ones
proc gomid::config::Reword {text spec} {
    lassign [dict get $spec band] low high
    lassign [dict get $spec supply] lowest - highest
    lassign [dict get $spec temperature] cold - hot
    set middle [expr {($low + $high) / 2.0}]
    set states [expr {1 << [dict get $spec bits]}]
    set number {-?[0-9]+(?:\.[0-9]+)?}
    regsub -all -- "from $number to $number GHz" $text [format "from %g to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]] text
    regsub -all -- "\\mat $number GHz" $text [format "at %g GHz" [expr {$middle / 1e9}]] text
    regsub -all -- "over $number to $number C\\M" $text [format "over %g to %g C" $cold $hot] text
    regsub -all -- "$number to $number V\\M" $text [format "%g to %g V" $lowest $highest] text
    regsub -all {\m[0-9]+ state} $text "$states state" text
    return $text
}

# The spec rows of a limits text: name, figure, min and max where given, unit, stretch and corners
proc gomid::config::rows {path text} {
    set found {}
    foreach entry [Scan $path $text] {
        if {[dict get $entry table] ne "spec"} {
            continue
        }
        set row [dict create stretch 0 corners {} unit ""]
        foreach key {name figure unit} {
            set value [Value $entry $key]
            if {$value ne ""} {
                dict set row $key [string trim $value \"']
            }
        }
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                Fail garbled "limits $path: the spec row at line [dict get $entry first] has no $key"
            }
        }
        foreach key {min max} {
            set value [Value $entry $key]
            if {$value eq ""} {
                continue
            }
            if {![string is double -strict $value]} {
                Fail garbled "limits $path: spec row [dict get $row name] has $key '$value', which is not a number"
            }
            dict set row $key $value
        }
        dict set row stretch [expr {[Value $entry stretch] eq "true"}]
        set corners [Value $entry corners]
        if {$corners ne ""} {
            dict set row corners [regexp -all -inline {[A-Za-z0-9_]+} $corners]
        }
        lappend found $row
    }
    return $found
}

# Each row that a predicted figure misses, with its margin. The predictions are a dict of corner to figure name
# (as in the rows, bench.figure) to value.
proc gomid::config::misses {rows predicted} {
    set lines {}
    foreach row $rows {
        set figure [dict get $row figure]
        set unit [dict get $row unit]
        set label [expr {[dict get $row stretch] ? "stretch row" : "row"}]
        dict for {corner figures} $predicted {
            if {![dict exists $figures $figure]} {
                continue
            }
            if {[llength [dict get $row corners]] && $corner ni [dict get $row corners]} {
                continue
            }
            set value [dict get $figures $figure]
            foreach {bound sense} {max 1 min -1} {
                if {![dict exists $row $bound]} {
                    continue
                }
                set limit [dict get $row $bound]
                set margin [expr {$sense * ($value - $limit)}]
                if {$margin <= 0} {
                    continue
                }

                # Print as many decimals as the margin needs, at least two
                set digits [expr {max(2, int(ceil(-log10($margin) - 1e-6)))}]
                lappend lines [format "%s %s: predicted %.*f %s at %s misses the %s of %s %s by %.*f %s" \
                    $label [dict get $row name] $digits $value $unit $corner [dict get {max maximum min minimum} $bound] \
                    [plain $limit] $unit $digits $margin $unit]
            }
        }
    }
    return $lines
}

# The sign-off configuration of a specification. It is run from build/NAME/, which signoff takes as the project's
# root, so that its list of open items is build/NAME/signoff/pending and not the default specification's; its
# paths are relative to that folder, and the post scripts are the project's, two folders up.
proc gomid::config::configuration {spec name source} {
    lassign [dict get $spec band] low high
    set band "[gomid::netlist::number $low] [gomid::netlist::number $high] [gomid::netlist::number [dict get $spec port_impedance]]"
    set post "tclsh ../../benches/filter_post.tcl $band"
    set tone [gomid::netlist::number [expr {($low + $high) / 2.0}]]
    set compression "tclsh ../../benches/compression_post.tcl $tone [gomid::netlist::number [dict get $spec port_impedance]] [join $gomid::flow::driven]"
    return [join [list \
        "# Sign-off of the quad_filter, cap_bank and vector_modulator of $source" \
        "# Written by gomid netlist (lib/gomid/config.tcl) from $source. Do not edit." \
        "# signoff takes build/$name/ as the root: cd build/$name && signoff run signoff/phase_shifter_$name.toml" \
        "include = \"signoff/phase_shifter_$name.limits.toml\"" \
        "" \
        "\[library\]" \
        "cells = \[\"quad_filter\", \"cap_bank\", \"vector_modulator\"\]" \
        "layout = \"gds/{cell}.gds\"" \
        "schematic = \"cells/{cell}.spice\"" \
        "parasitics = \"rc\"" \
        "" \
        "\[\[cell\]\]" \
        "name = \"quad_filter\"" \
        "extracted = \"extract/quad_filter.spice\"" \
        "" \
        "\[\[cell\]\]" \
        "name = \"vector_modulator\"" \
        "extracted = \"extract/vector_modulator.spice\"" \
        "" \
        "\[spice\]" \
        "include = \[\"models/spiral.inc\"\]" \
        "" \
        "\[\[bench\]\]" \
        "name = \"filter\"" \
        "deck = \"benches/filter.sp\"" \
        "post = \"$post\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"states\"" \
        "deck = \"benches/states.sp\"" \
        "post = \"tclsh ../../benches/states_post.tcl $band\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"compression\"" \
        "deck = \"benches/compression.sp\"" \
        "post = \"$compression\"" \
        "" \
        "\[\[bench\]\]" \
        "name = \"banks\"" \
        "deck = \"benches/banks.sp\"" \
        "post = \"tclsh ../../benches/banks_post.tcl\"" \
        ""] \n]
}
