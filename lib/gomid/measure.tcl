# Measurements of the project's own figures

namespace eval gomid::measure {
    namespace export read_vectors read_iq iq_balance return_loss mid_gain wrap

    # Relative tolerance on a band edge, so a point written at 12 GHz by wrdata still counts
    variable edge_tolerance 1e-9

    # Relative distance within which a point stands for the band's middle
    variable middle_tolerance 1e-6

    # Return loss is reported at most this high (dB), because nine printed digits carry no more
    variable return_loss_ceiling 120.0
}

# Wrap an angle in degrees into (-180, 180]
proc gomid::measure::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc gomid::measure::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID MEASURE $what] $message
}

# Read complex vectors from a wrdata table (wr_singlescale, wr_vecnames): a frequency column, then a
# real and an imaginary column under each vector's name. Rows come back as the frequency and the
# real and imaginary part of each named vector, in the order asked for.
proc gomid::measure::read_vectors {path names} {
    if {![file readable $path]} {
        Fail missing "table $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check the header and find the columns
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    if {[lindex $header 0] ne "frequency" || $width % 2 == 0} {
        Fail garbled "table $path: header '[string trim [lindex $lines 0]]' is not frequency and a pair of columns for each vector"
    }
    set columns {}
    for {set column 1} {$column < $width} {incr column 2} {
        set name [lindex $header $column]
        if {[lindex $header $column+1] ne $name || [dict exists $columns $name]} {
            Fail garbled "table $path: header '[string trim [lindex $lines 0]]' is not frequency and a pair of columns for each vector"
        }
        dict set columns $name $column
    }
    set picks {}
    foreach name $names {
        if {![dict exists $columns $name]} {
            Fail garbled "table $path has no vector $name (it has [join [dict keys $columns] {, }])"
        }
        lappend picks [dict get $columns $name]
    }

    # Read the rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            Fail garbled "table $path line $number: [llength $fields] fields, $width expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                Fail garbled "table $path line $number: '$field' is not a number"
            }
        }
        set row [list [lindex $fields 0]]
        foreach column $picks {
            lappend row [lindex $fields $column] [lindex $fields $column+1]
        }
        lappend rows $row
    }
    if {[llength $rows] < 1} {
        Fail garbled "table $path holds no rows"
    }
    return $rows
}

# Rows of frequency, VI and VQ
proc gomid::measure::read_iq {path} {
    return [read_vectors $path {vi vq}]
}

proc gomid::measure::in_band {f low high} {
    variable edge_tolerance
    return [expr {$f >= $low * (1.0 - $edge_tolerance) && $f <= $high * (1.0 + $edge_tolerance)}]
}

proc gomid::measure::no_point {low high} {
    Fail band "no point of the table lies in [format %g $low] to [format %g $high] Hz"
}

# Worst quadrature phase error |arg(VQ/VI) - 90| (deg) and amplitude error |20 log|VQ/VI|| (dB) over a band
proc gomid::measure::iq_balance {rows low high} {
    set phase_worst -1.0
    set amplitude_worst -1.0
    set phase_at {}
    set amplitude_at {}
    set counted 0
    foreach row $rows {
        lassign $row f ire iim qre qim
        if {![in_band $f $low $high]} {
            continue
        }
        set inorm [expr {hypot($ire, $iim)}]
        set qnorm [expr {hypot($qre, $qim)}]
        if {$inorm == 0.0 || $qnorm == 0.0} {
            Fail zero "I or Q is zero at [format %g $f] Hz"
        }
        set relative [expr {(atan2($qim, $qre) - atan2($iim, $ire)) * 180.0 / acos(-1)}]
        set phase [expr {abs([wrap [expr {$relative - 90.0}]])}]
        set amplitude [expr {abs(20.0 * log10($qnorm / $inorm))}]
        if {$phase > $phase_worst} {
            set phase_worst $phase
            set phase_at $f
        }
        if {$amplitude > $amplitude_worst} {
            set amplitude_worst $amplitude
            set amplitude_at $f
        }
        incr counted
    }
    if {$counted == 0} {
        no_point $low $high
    }
    return [dict create phase_error_deg $phase_worst phase_at $phase_at \
        amplitude_error_db $amplitude_worst amplitude_at $amplitude_at points $counted]
}

# Least input return loss -20 log|S11| (dB) over a band, S11 = (Zin - 2 Zport)/(Zin + 2 Zport) of the
# differential input impedance Zin = VIN/IIN. Rows hold frequency, VIN and IIN.
proc gomid::measure::return_loss {rows low high zport} {
    variable return_loss_ceiling
    if {![string is double -strict $zport] || $zport <= 0} {
        Fail port "port impedance '$zport' is not a positive number"
    }
    set reference [expr {2.0 * $zport}]
    set least Inf
    set at {}
    set counted 0
    foreach row $rows {
        lassign $row f vre vim ire iim
        if {![in_band $f $low $high]} {
            continue
        }
        set squared [expr {$ire * $ire + $iim * $iim}]
        if {$squared == 0.0} {
            Fail zero "the input current is zero at [format %g $f] Hz, so the input impedance is unknown"
        }
        set zre [expr {($vre * $ire + $vim * $iim) / $squared}]
        set zim [expr {($vim * $ire - $vre * $iim) / $squared}]
        set below [expr {hypot($zre + $reference, $zim)}]
        if {$below == 0.0} {
            Fail zero "the input impedance at [format %g $f] Hz is -2 Zport, so S11 has no value"
        }
        set s11 [expr {hypot($zre - $reference, $zim) / $below}]
        if {$s11 <= pow(10.0, -$return_loss_ceiling / 20.0)} {
            set loss $return_loss_ceiling
        } else {
            set loss [expr {-20.0 * log10($s11)}]
        }
        if {$loss < $least} {
            set least $loss
            set at $f
        }
        incr counted
    }
    if {$counted == 0} {
        no_point $low $high
    }
    return [dict create return_loss_db $least at $at points $counted]
}

# Transducer gain 20 log(2|VI|/|VS|) (dB) at the band's arithmetic middle. Rows hold frequency, VI and VS.
proc gomid::measure::mid_gain {rows low high} {
    variable middle_tolerance
    set middle [expr {($low + $high) / 2.0}]
    set nearest {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$nearest eq "" || abs($f - $middle) < abs([lindex $nearest 0] - $middle)} {
            set nearest $row
        }
    }
    if {$nearest eq "" || abs([lindex $nearest 0] - $middle) > $middle_tolerance * $middle} {
        Fail band "no point of the table lies at the band's middle, [format %g $middle] Hz"
    }
    lassign $nearest f ire iim sre sim
    set output [expr {hypot($ire, $iim)}]
    set source [expr {hypot($sre, $sim)}]
    if {$output == 0.0 || $source == 0.0} {
        Fail zero "VI or VS is zero at [format %g $f] Hz"
    }
    return [dict create gain_db [expr {20.0 * log10(2.0 * $output / $source)}] at $f]
}
