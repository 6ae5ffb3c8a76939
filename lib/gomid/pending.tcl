# Open items of a specification's own sign-off

package require json

namespace eval gomid::pending {
    namespace export read_report read_list entries text

    # Name of the default specification's configuration, whose rows the committed list holds
    variable default_name phase_shifter

    # Rows of the committed list for cells and views not built yet, which hold for every specification
    variable plan {
        gomid:cell:dac_bias gomid:cell:phase_shifter gomid:decoder gomid:bias gomid:symbol gomid:lef
        gomid:veriloga gomid:output_dc
    }
}

proc gomid::pending::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID PENDING $what] $message
}

# The report of a finished run, with the parts that the rows are made from
proc gomid::pending::read_report {path} {
    if {[catch {open $path r} channel]} {
        Fail missing "sign-off report $path cannot be read: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        Fail garbled "sign-off report $path is not a JSON object"
    }
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            Fail garbled "sign-off report $path has no '$key'"
        }
    }
    if {[dict get $report verdict] ni {PASS OPEN FAIL}} {
        Fail verdict "sign-off report $path has the verdict '[dict get $report verdict]', not that of a whole run"
    }
    if {[dict exists $report not_run] && [llength [dict get $report not_run]]} {
        Fail verdict "sign-off report $path left out [join [dict get $report not_run] {, }]"
    }
    if {[catch {dict size [dict get $report checks]}] || ![dict exists $report checks spec items]} {
        Fail garbled "sign-off report $path has no spec check with its items"
    }
    dict for {check result} [dict get $report checks] {
        if {![dict exists $result items]} {
            continue
        }
        foreach item [dict get $result items] {
            if {[catch {dict size $item}] || ![dict exists $item name] || ![dict exists $item status] || ![dict exists $item text]} {
                Fail garbled "sign-off report $path has an item of $check without its name, status and text"
            }
            if {[dict exists $item pending]} {
                Fail listed "sign-off report $path was made with a list of open items ($check:[dict get $item name] is on it), so it cannot make one"
            }
        }
    }
    return $report
}

# Rows of a pending list as key and reason
proc gomid::pending::read_list {path} {
    if {[catch {open $path r} channel]} {
        Fail missing "pending list $path cannot be read: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            Fail garbled "pending list $path has a row without a reason: $line"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Whether a row's name covers a configuration's name; only * is special, as in signoff
proc gomid::pending::Covers {pattern name} {
    set parts [lmap part [split $pattern *] {string map {\\ \\\\ [ \\[ ] \\] ? \\?} $part}]
    return [string match [join $parts *] $name]
}

# The figure, limit and sense of a failed spec item, where its text is signoff's measured form
proc gomid::pending::Measured {text} {
    if {![regexp {^(\S+) (.+?) \((at most|at least) (\S+)\)( at \S+)?(;.*)?$} $text -> value unit sense limit]} {
        return {}
    }
    if {![string is double -strict $value] || ![string is double -strict $limit]} {
        return {}
    }
    return [list $value $limit $sense]
}

# The rows of a specification's own list from the report of a run without one. A spec item that failed by a
# measured figure past its limit gets a row that quotes the figure. One that failed because its bench is not built
# gets the committed list's row for the same item, which holds for every design. Every other failure keeps no
# row, so it fails the next run. Returns the rows as key and reason, the failures left, and the count of measured
# rows.
proc gomid::pending::entries {report committed source where} {
    variable default_name
    variable plan
    set name [dict get $report name]
    set rows {}
    set left {}
    set measured_rows 0
    dict for {check result} [dict get $report checks] {
        if {![dict exists $result items]} {
            continue
        }
        foreach item [dict get $result items] {
            if {[dict get $item status] ne "fail"} {
                continue
            }
            set item_name [dict get $item name]
            set item_text [string trim [regsub -all {\s+} [dict get $item text] " "]]
            set key $name:$check:$item_name

            # A figure past its limit
            set measured [expr {$check eq "spec" ? [Measured $item_text] : {}}]
            if {[llength $measured]} {
                lassign $measured value limit sense
                set past [expr {$sense eq "at most" ? $value > $limit : $value < $limit}]
                if {$past} {
                    lappend rows $key "the design of $source misses this row, a measured figure and not a plan item: $item_text, in the first sign-off run ($where)"
                    incr measured_rows
                    continue
                }
            }

            # A bench of the plan not built yet
            if {$check eq "spec" && [regexp {^there is no \[\[bench\]\] named \S+ yet$} $item_text]} {
                set reason ""
                dict for {row text} $committed {
                    if {[regexp {^([^:]+):spec:(.+)$} $row -> pattern row_item]
                            && $row_item eq $item_name && [Covers $pattern $default_name]} {
                        set reason $text
                    }
                }
                if {$reason ne ""} {
                    lappend rows $key $reason
                    continue
                }
            }
            lappend left "$check:$item_name: $item_text"
        }
    }

    # Cells and views of the plan not built yet
    foreach row $plan {
        if {[dict exists $committed $row]} {
            lappend rows $row [dict get $committed $row]
        }
    }
    return [list $rows $left $measured_rows]
}

# The list as written, with the failures that keep no row in its comments
proc gomid::pending::text {rows left source where} {
    set lines [list "# Open items of the sign-off of $source" \
        "# Written by gomid pending (lib/gomid/pending.tcl) from $where. Do not edit."]
    foreach item $left {
        lappend lines "# Left failing, with no row: $item"
    }
    set width [tcl::mathfunc::max 0 {*}[lmap {key reason} $rows {string length $key}]]
    foreach {key reason} $rows {
        lappend lines [format "%-*s %s" $width $key $reason]
    }
    return "[join $lines \n]\n"
}
