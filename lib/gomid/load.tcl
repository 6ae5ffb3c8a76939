# The filter's load over the states

namespace eval gomid::load {
    namespace export controls rows worst spread table_text figures dummied balanced

    # States bench figures that a table's header carries
    variable states_figures {rms_phase_error_deg rms_gain_error_db mean_gain_10ghz_db supply_current_ma input_return_loss_db output_return_loss_db}

    # Figures of a row, each with its heading, its format and its scale
    variable columns {
        phase_deg {"phase (deg)" %.2f}
        amplitude_db {"amplitude (dB)" %.3f}
        gi {"G_I (mS)" %.3f 1e3}
        gq {"G_Q (mS)" %.3f 1e3}
        ci {"C_I (fF)" %.1f 1e15}
        cq {"C_Q (fF)" %.1f 1e15}
    }
}

proc gomid::load::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID LOAD $what] $message
}

# Every state's signs and codes from the control table file, with the bank units of the bank table file
proc gomid::load::controls {control table states bits} {
    set entries [gomid::modulator::read_control $control $states $bits]
    set units [gomid::banks::read_table $table $states]
    return [lmap entry $entries unit $units {
        dict merge $entry [dict create bank_i [lindex $unit 0] bank_q [lindex $unit 1]]
    }]
}

# One row a state from the filter bench's table (state, VI, VQ over the band) and the banks bench's table (state,
# each gate's current and voltage at one frequency): the worst I/Q phase and amplitude error over the band, and the
# per-side conductance and capacitance of each path, the mean of its p and n gates
proc gomid::load::rows {filterTable banksTable low high} {
    set filter [gomid::measure::read_states $filterTable {vi vq}]
    set banks [gomid::measure::read_states $banksTable {iip v(ip) iin v(in) iqp v(qp) iqn v(qn)}]
    if {[dict size $filter] != [dict size $banks]} {
        Fail states "$filterTable holds [dict size $filter] states and $banksTable [dict size $banks]"
    }
    set rows {}
    dict for {state lines} $filter {
        set balance [gomid::measure::iq_balance $lines $low $high]
        set gates [dict get $banks $state]
        if {[llength $gates] != 1} {
            Fail garbled "$banksTable: state $state has [llength $gates] rows, not one"
        }
        set siemens [gomid::measure::gate_conductances [lindex $gates 0]]
        set farads [gomid::measure::gate_capacitances [lindex $gates 0]]
        if {[llength $siemens] != 4} {
            Fail garbled "$banksTable: [llength $siemens] gates, not ip, in, qp and qn"
        }
        lassign $siemens gip gin gqp gqn
        lassign $farads cip cin cqp cqn
        lappend rows [dict create state $state \
            phase_deg [dict get $balance phase_error_deg] amplitude_db [dict get $balance amplitude_error_db] \
            gi [expr {($gip + $gin) / 2.0}] gq [expr {($gqp + $gqn) / 2.0}] \
            ci [expr {($cip + $cin) / 2.0}] cq [expr {($cqp + $cqn) / 2.0}]]
    }
    return $rows
}

# The row whose figure is greatest; the first of equal ones
proc gomid::load::worst {rows key} {
    if {[llength $rows] == 0} {
        Fail rows "no row to take the worst $key of"
    }
    set found [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row $key] > [dict get $found $key]} {
            set found $row
        }
    }
    return $found
}

# Largest |G_I - G_Q| and |C_I - C_Q| over the rows, each with its state
proc gomid::load::spread {rows} {
    if {[llength $rows] == 0} {
        Fail rows "no row to take the spread of"
    }
    set result {}
    foreach {name first second} {conductance gi gq capacitance ci cq} {
        set largest -1.0
        foreach row $rows {
            set difference [expr {abs([dict get $row $first] - [dict get $row $second])}]
            if {$difference > $largest} {
                set largest $difference
                set state [dict get $row state]
            }
        }
        dict set result $name [dict create value $largest state $state]
    }
    return $result
}

# The table as text: header lines, then one line a state with its signed codes and bank units; a dummy path's code
# is marked d
proc gomid::load::table_text {rows controls header} {
    variable columns
    set lines [lmap line $header {string cat "# " $line}]
    set names [list state "I code" "Q code" "I/Q units"]
    dict for {key column} $columns {
        lappend names [lindex $column 0]
    }
    lappend lines "# [join $names {, }]"
    foreach row $rows {
        set entry [lindex $controls [dict get $row state]]
        set fields [list [format %2d [dict get $row state]]]
        foreach path {i q} {
            set sign [expr {[dict get $entry sign_$path] ? "+" : "-"}]
            if {[dict exists $entry dummy_$path] && [dict get $entry dummy_$path]} {
                set sign d
            }
            lappend fields [format %3s $sign[dict get $entry dac_$path]]
        }
        lappend fields [format %2d/%-2d [dict get $entry bank_i] [dict get $entry bank_q]]
        dict for {key column} $columns {
            lassign $column heading pattern scale
            set value [dict get $row $key]
            if {$scale ne ""} {
                set value [expr {$value * $scale}]
            }
            lappend fields [format $pattern $value]
        }
        lappend lines [join $fields "  "]
    }
    return "[join $lines \n]\n"
}

# The named figures that a post script prints as name = value, in the order asked for. A line of another form, or a
# figure that is not there, is an error.
proc gomid::load::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "note:*" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            Fail garbled "post script line '$line' is not a figure"
        }
        dict set found $name $value
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail missing "the post script printed no $name"
        }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

# Controls with a dummy: each path at code 0 runs at code instead, with both sign cascodes on
proc gomid::load::dummied {controls code} {
    if {![string is integer -strict $code] || $code < 1} {
        Fail dummy "dummy code '$code' is not a whole number above 0"
    }
    return [lmap entry $controls {
        foreach path {i q} {
            if {[dict get $entry dac_$path] == 0} {
                dict set entry dac_$path $code
                dict set entry dummy_$path 1
            }
        }
        set entry
    }]
}

# Bank units that balance each state's per-side C_I and C_Q, from one row a state of the banks bench run without
# banks, in steps of step
proc gomid::load::balanced {states step} {
    set table {}
    dict for {state gates} $states {
        set farads [gomid::measure::gate_capacitances [lindex $gates 0]]
        if {[llength $farads] != 4} {
            Fail garbled "state $state: [llength $farads] gates, not ip, in, qp and qn"
        }
        lassign $farads ip in qp qn
        lappend table [gomid::banks::balance [expr {($ip + $in) / 2.0}] [expr {($qp + $qn) / 2.0}] $step]
    }
    return $table
}
