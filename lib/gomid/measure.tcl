# Measurements of the project's own figures

namespace eval gomid::measure {
    namespace export read_iq iq_balance wrap

    # Relative tolerance on a band edge, so a point written at 12 GHz by wrdata still counts
    variable edge_tolerance 1e-9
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

# Read a wrdata table of frequency, VI and VQ (complex), as ngspice writes it with wr_singlescale and wr_vecnames
proc gomid::measure::read_iq {path} {
    if {![file readable $path]} {
        return -code error -errorcode {GOMID MEASURE missing} "I/Q table $path is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {frequency vi vi vq vq}} {
        return -code error -errorcode {GOMID MEASURE garbled} \
            "I/Q table $path: header '[lindex $lines 0]' is not 'frequency vi vi vq vq'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            return -code error -errorcode {GOMID MEASURE garbled} \
                "I/Q table $path line $number: [llength $fields] fields, 5 expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                return -code error -errorcode {GOMID MEASURE garbled} \
                    "I/Q table $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 1} {
        return -code error -errorcode {GOMID MEASURE garbled} "I/Q table $path holds no rows"
    }
    return $rows
}

# Worst quadrature phase error |arg(VQ/VI) - 90| (deg) and amplitude error |20 log|VQ/VI|| (dB) over a band
proc gomid::measure::iq_balance {rows low high} {
    variable edge_tolerance
    set phase_worst -1.0
    set amplitude_worst -1.0
    set phase_at {}
    set amplitude_at {}
    set counted 0
    foreach row $rows {
        lassign $row f ire iim qre qim
        if {$f < $low * (1.0 - $edge_tolerance) || $f > $high * (1.0 + $edge_tolerance)} {
            continue
        }
        set inorm [expr {hypot($ire, $iim)}]
        set qnorm [expr {hypot($qre, $qim)}]
        if {$inorm == 0.0 || $qnorm == 0.0} {
            return -code error -errorcode {GOMID MEASURE zero} "I or Q is zero at [format %g $f] Hz"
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
        return -code error -errorcode {GOMID MEASURE band} \
            "no point of the I/Q table lies in [format %g $low] to [format %g $high] Hz"
    }
    return [dict create phase_error_deg $phase_worst phase_at $phase_at \
        amplitude_error_db $amplitude_worst amplitude_at $amplitude_at points $counted]
}
