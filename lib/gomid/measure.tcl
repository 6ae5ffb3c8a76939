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

# Column of each vector's real part in a wrdata header of frequency and a pair of columns a vector
proc gomid::measure::Columns {path header} {
    set width [llength $header]
    if {[lindex $header 0] ne "frequency" || $width % 2 == 0} {
        Fail garbled "table $path: header '$header' is not frequency and a pair of columns for each vector"
    }
    set columns {}
    for {set column 1} {$column < $width} {incr column 2} {
        set name [lindex $header $column]
        if {[lindex $header $column+1] ne $name || [dict exists $columns $name]} {
            Fail garbled "table $path: header '$header' is not frequency and a pair of columns for each vector"
        }
        dict set columns $name $column
    }
    return $columns
}

# Print a figure to four places as name = value, without a sign on zero
proc gomid::measure::figure {name value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        set text 0.0000
    }
    puts "$name = $text"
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
    set columns [Columns $path $header]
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

# The filter's balance with the load in each state of a states table of VI and VQ (read_states): the worst phase
# error and the worst amplitude error over the band and the states, each with its state; a tie keeps the lower state
proc gomid::measure::worst_balance {states low high} {
    if {[dict size $states] == 0} {
        Fail states "no state to judge the filter's balance in"
    }
    set worst [dict create phase_error_deg -1.0 phase_state {} amplitude_error_db -1.0 amplitude_state {}]
    foreach state [lsort -integer [dict keys $states]] {
        set balance [iq_balance [dict get $states $state] $low $high]
        foreach figure {phase_error_deg amplitude_error_db} key {phase_state amplitude_state} {
            if {[dict get $balance $figure] > [dict get $worst $figure]} {
                dict set worst $figure [dict get $balance $figure]
                dict set worst $key $state
            }
        }
    }
    dict set worst states [dict size $states]
    return $worst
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

# Phase shifter figures

namespace eval gomid::measure {
    namespace export read_blocks read_states state_gains relative_phases phase_errors gain_errors rms \
        state_errors largest_supply least_return_loss read_steps uniform tone_phasor tone_gain \
        available_dbm compression_point state_compression least_p1db figure

    # A state number may lie this far from a whole number
    variable state_tolerance 1e-6

    # Points per period of the uniform grid that a tone is resampled onto
    variable points_per_period 128

    # Least share of the source's power that must lie at the tone
    variable tone_purity 0.99

    # Steps closer than this (dB) cannot bound a 1 dB point
    variable step_spacing 0.01

    # Slack on the reference step's ceiling (dB), for rounding in the EMF's amplitude
    variable reference_slack 0.01
}

proc gomid::measure::IsName {word} {
    return [expr {[regexp {^[A-Za-z_][A-Za-z0-9_().#]*$} $word]
        && ![regexp -nocase {^[-+]?(nan|inf(inity)?)$} $word]}]
}

# Blocks of a wrdata table written with appendwrite, each under a copy of the header line. Returns the
# header's names and the blocks, each a list of rows of numbers.
proc gomid::measure::read_blocks {path} {
    if {![file readable $path]} {
        Fail missing "table $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set blocks {}
    set block {}
    set opened 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # A header opens a block
        if {[IsName [lindex $fields 0]]} {
            if {$header eq ""} {
                set header $fields
            } elseif {$fields ne $header} {
                Fail garbled "table $path line $number: header '[string trim $line]' differs from the first, '$header'"
            }
            if {$opened} {
                if {[llength $block] == 0} {
                    Fail garbled "table $path line $number: the block above has no rows"
                }
                lappend blocks $block
            }
            set block {}
            set opened 1
            continue
        }
        if {!$opened} {
            Fail garbled "table $path line $number: a row before any header"
        }
        if {[llength $fields] != [llength $header]} {
            Fail garbled "table $path line $number: [llength $fields] fields, [llength $header] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                Fail garbled "table $path line $number: '$field' is not a number"
            }
        }
        lappend block $fields
    }
    if {!$opened} {
        Fail garbled "table $path holds no rows"
    }
    if {[llength $block] == 0} {
        Fail garbled "table $path ends with a header and no rows"
    }
    lappend blocks $block
    return [list $header $blocks]
}

proc gomid::measure::StateNumber {path value} {
    variable state_tolerance
    if {$value < -$state_tolerance || abs($value - round($value)) > $state_tolerance} {
        Fail garbled "table $path: state '$value' is not a state number"
    }
    return [expr {int(round($value))}]
}

# States of an AC table: a frequency column, then a real and an imaginary column under each vector's name,
# state among them. Returns a dictionary from state to rows of frequency and each named vector's real and
# imaginary part. The states must run from 0 without a gap to a power of two, each over the same frequencies.
proc gomid::measure::read_states {path names} {
    variable edge_tolerance
    lassign [read_blocks $path] header blocks
    set width [llength $header]
    set columns [Columns $path $header]
    foreach name [list state {*}$names] {
        if {![dict exists $columns $name]} {
            Fail garbled "table $path has no vector $name (it has [join [dict keys $columns] {, }])"
        }
    }
    set column [dict get $columns state]

    # Rows by state
    set states {}
    foreach block $blocks {
        foreach fields $block {
            if {[lindex $fields $column+1] != 0.0} {
                Fail garbled "table $path: state '[lindex $fields $column]' has an imaginary part"
            }
            set state [StateNumber $path [lindex $fields $column]]
            set row [list [lindex $fields 0]]
            foreach name $names {
                set at [dict get $columns $name]
                lappend row [lindex $fields $at] [lindex $fields $at+1]
            }
            dict lappend states $state $row
        }
    }

    # Every state from 0 to the highest, a power of two in all, each over the frequencies of state 0, each once
    set count [expr {[tcl::mathfunc::max {*}[dict keys $states]] + 1}]
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $states $state]} {
            Fail states "table $path has no state $state, though it holds states up to [expr {$count - 1}]"
        }
    }
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        Fail states "table $path holds $count states, not a power of two of at least 2"
    }
    set ordered {}
    for {set state 0} {$state < $count} {incr state} {
        set rows [dict get $states $state]
        set frequencies [lmap row $rows {lindex $row 0}]
        foreach lower [lrange $frequencies 0 end-1] higher [lrange $frequencies 1 end] {
            if {$higher <= $lower} {
                Fail states "table $path: state $state does not list its frequencies once each in rising order"
            }
        }
        if {$state == 0} {
            set grid $frequencies
        }
        if {[llength $frequencies] != [llength $grid]} {
            Fail states "table $path: state $state has [llength $frequencies] frequencies, state 0 has [llength $grid]"
        }
        foreach f $frequencies g $grid {
            if {abs($f - $g) > $edge_tolerance * abs($g)} {
                Fail states "table $path: state $state lists [format %g $f] Hz where state 0 lists [format %g $g] Hz"
            }
        }
        dict set ordered $state $rows
    }
    return $ordered
}

# Transducer gains S21 = 2 VOUT/VS of every state at each frequency, from rows of frequency, VOUT and VS.
# Returns pairs of frequency and the list of complex gains {re im}, state 0 first.
proc gomid::measure::state_gains {states} {
    set gains {}
    set frequencies [lmap row [dict get $states 0] {lindex $row 0}]
    foreach f $frequencies index [lsearch -all $frequencies *] {
        set column {}
        for {set state 0} {$state < [dict size $states]} {incr state} {
            lassign [lindex [dict get $states $state] $index] -> vre vim sre sim
            set squared [expr {$sre * $sre + $sim * $sim}]
            if {$squared == 0.0} {
                Fail zero "VS is zero for state $state at [format %g $f] Hz"
            }
            lappend column [list [expr {2.0 * ($vre * $sre + $vim * $sim) / $squared}] \
                [expr {2.0 * ($vim * $sre - $vre * $sim) / $squared}]]
        }
        lappend gains $f $column
    }
    return $gains
}

proc gomid::measure::Degrees {re im} {
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# Phase of each state against state 0, arg(Gk/G0) in (-180, 180] deg; a lead is positive
proc gomid::measure::relative_phases {gains} {
    lassign [lindex $gains 0] re0 im0
    if {$re0 == 0.0 && $im0 == 0.0} {
        Fail zero "the gain of state 0 is zero, so no phase is relative to it"
    }
    set phases {}
    set state 0
    foreach gain $gains {
        lassign $gain re im
        if {$re == 0.0 && $im == 0.0} {
            Fail zero "the gain of state $state is zero, so it has no phase"
        }
        lappend phases [wrap [expr {[Degrees $re $im] - [Degrees $re0 $im0]}]]
        incr state
    }
    return $phases
}

# Error of each state's relative phase against k x 360/N deg, in (-180, 180]
proc gomid::measure::phase_errors {gains} {
    set count [llength $gains]
    set errors {}
    set state 0
    foreach phase [relative_phases $gains] {
        lappend errors [wrap [expr {$phase - $state * 360.0 / $count}]]
        incr state
    }
    return $errors
}

proc gomid::measure::Decibels {gain} {
    lassign $gain re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        Fail zero "a state's gain is zero, so it has no value in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Each state's gain in dB less the mean of all the states' gains in dB
proc gomid::measure::gain_errors {gains} {
    set decibels [lmap gain $gains {Decibels $gain}]
    set mean [expr {[tcl::mathop::+ {*}$decibels] / [llength $decibels]}]
    return [lmap value $decibels {expr {$value - $mean}}]
}

proc gomid::measure::rms {values} {
    if {[llength $values] == 0} {
        Fail empty "no values to take the rms of"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Worst rms phase and gain error over the band, and the mean gain and each state's errors at its middle
proc gomid::measure::state_errors {gains low high} {
    variable middle_tolerance
    set middle [expr {($low + $high) / 2.0}]
    set phase_worst -1.0
    set gain_worst -1.0
    set counted 0
    foreach {f column} $gains {
        if {![in_band $f $low $high]} {
            continue
        }
        set phase [rms [phase_errors $column]]
        set spread [rms [gain_errors $column]]
        if {$phase > $phase_worst} {
            set phase_worst $phase
            set phase_at $f
        }
        if {$spread > $gain_worst} {
            set gain_worst $spread
            set gain_at $f
        }
        if {abs($f - $middle) <= $middle_tolerance * $middle} {
            set at_middle $column
        }
        incr counted
    }
    if {$counted == 0} {
        no_point $low $high
    }
    if {![info exists at_middle]} {
        Fail band "no point of the table lies at the band's middle, [format %g $middle] Hz"
    }
    set decibels [lmap gain $at_middle {Decibels $gain}]
    return [dict create \
        rms_phase_error_deg $phase_worst phase_at $phase_at \
        rms_gain_error_db $gain_worst gain_at $gain_at \
        mean_gain_db [expr {[tcl::mathop::+ {*}$decibels] / [llength $decibels]}] middle $middle \
        phase_errors [phase_errors $at_middle] gain_errors [gain_errors $at_middle] \
        states [llength $at_middle] points $counted]
}

# Largest DC supply current over the states, from rows whose first vector is the current (A)
proc gomid::measure::largest_supply {states} {
    set largest -Inf
    dict for {state rows} $states {
        lassign [lindex $rows 0] -> current
        if {$current > $largest} {
            set largest $current
            set worst $state
        }
    }
    return [dict create current $largest state $worst]
}

# Least return loss over the states and the band, from rows of frequency, port voltage and current
proc gomid::measure::least_return_loss {states low high zport} {
    set least Inf
    dict for {state rows} $states {
        set result [return_loss $rows $low $high $zport]
        if {[dict get $result return_loss_db] < $least} {
            set least [dict get $result return_loss_db]
            set worst [list state $state at [dict get $result at]]
        }
    }
    return [dict create return_loss_db $least {*}$worst]
}

# Compression

# Steps of a transient table: a time column, then one column under each vector's name, state, vout and vs
# among them, each block one step. Returns a dictionary from state to its steps in the order written, each a
# list of rows of time, VOUT and VS.
proc gomid::measure::read_steps {path} {
    lassign [read_blocks $path] header blocks
    if {[lindex $header 0] ne "time"} {
        Fail garbled "table $path: header '$header' does not begin with time"
    }
    set columns {}
    foreach name [lrange $header 1 end] column [lsearch -all [lrange $header 1 end] *] {
        dict set columns $name [expr {$column + 1}]
    }
    foreach name {state vout vs} {
        if {![dict exists $columns $name]} {
            Fail garbled "table $path has no vector $name (it has [join [dict keys $columns] {, }])"
        }
    }
    lassign [lmap name {state vout vs} {dict get $columns $name}] at_state at_vout at_vs

    set steps {}
    set number 0
    foreach block $blocks {
        incr number
        set state [StateNumber $path [lindex $block 0 $at_state]]
        set rows {}
        set last -Inf
        foreach fields $block {
            if {[StateNumber $path [lindex $fields $at_state]] != $state} {
                Fail garbled "table $path: block $number holds more than one state"
            }
            set t [lindex $fields 0]
            if {$t <= $last} {
                Fail garbled "table $path: time does not rise in block $number, at [format %g $t] s"
            }
            set last $t
            lappend rows [list $t [lindex $fields $at_vout] [lindex $fields $at_vs]]
        }
        dict lappend steps $state $rows
    }
    return $steps
}

# Values at count evenly spaced times from start, stop excluded, by the cubic through the four nearest samples.
# A straight line between samples 1 ps apart would read a 10 GHz tone 0.03 % low, and more where steps are uneven.
proc gomid::measure::uniform {times values start stop count} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        Fail short "the record from [format %g $first] to [format %g $last] s does not cover [format %g $start] to [format %g $stop] s"
    }
    set size [llength $times]
    if {$size < 4} {
        Fail short "a record of $size points is too short to resample"
    }
    set samples {}
    set index 0
    for {set point 0} {$point < $count} {incr point} {
        set t [expr {$start + ($stop - $start) * $point / double($count)}]
        while {$index < $size - 2 && [lindex $times $index+1] <= $t} {
            incr index
        }

        # Lagrange cubic on the samples around the interval, shifted inward at the ends
        set base [expr {min(max($index - 1, 0), $size - 4)}]
        set value 0.0
        for {set j 0} {$j < 4} {incr j} {
            set weight 1.0
            set tj [lindex $times $base+$j]
            for {set m 0} {$m < 4} {incr m} {
                if {$m != $j} {
                    set tm [lindex $times $base+$m]
                    set weight [expr {$weight * ($t - $tm) / ($tj - $tm)}]
                }
            }
            set value [expr {$value + $weight * [lindex $values $base+$j]}]
        }
        lappend samples $value
    }
    return $samples
}

# Complex amplitude X of a tone, v(t) = Re(X exp(j w t)), over the whole periods that end at the record's last
# time, from a uniform resampling; A sin(w t) gives X = -jA
proc gomid::measure::tone_phasor {times values frequency} {
    variable points_per_period
    if {![string is double -strict $frequency] || $frequency <= 0} {
        Fail frequency "tone frequency '$frequency' is not a positive number"
    }
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        Fail short "a tone needs at least two times, each with a value"
    }
    set stop [lindex $times end]
    set periods [expr {int(floor(($stop - [lindex $times 0]) * $frequency * (1.0 + 1e-9)))}]
    if {$periods < 1} {
        Fail short "the record of [format %g [expr {$stop - [lindex $times 0]}]] s holds no whole period of [format %g $frequency] Hz"
    }
    set count [expr {$periods * $points_per_period}]
    set start [expr {$stop - $periods / double($frequency)}]
    set samples [uniform $times $values $start $stop $count]
    set re 0.0
    set im 0.0
    set squares 0.0
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set point 0
    foreach value $samples {
        set angle [expr {$omega * ($start + ($stop - $start) * $point / double($count))}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        set squares [expr {$squares + $value * $value}]
        incr point
    }
    return [dict create re [expr {2.0 * $re / $count}] im [expr {2.0 * $im / $count}] periods $periods \
        mean_square [expr {$squares / $count}]]
}

# Gain 20 log|VOUT/VS| (dB) at the tone, and the EMF amplitude |VS| (V), from rows of time, VOUT and VS
proc gomid::measure::tone_gain {rows frequency} {
    variable tone_purity
    set times [lmap row $rows {lindex $row 0}]
    set output [tone_phasor $times [lmap row $rows {lindex $row 1}] $frequency]
    set source [tone_phasor $times [lmap row $rows {lindex $row 2}] $frequency]
    set emf [expr {hypot([dict get $source re], [dict get $source im])}]
    set amplitude [expr {hypot([dict get $output re], [dict get $output im])}]
    if {$emf == 0.0 || $amplitude == 0.0} {
        Fail zero "VOUT or VS has no component at [format %g $frequency] Hz"
    }

    # Refuse a source that is not a tone at this frequency, such as a deck run at another one
    if {$emf * $emf / 2.0 < $tone_purity * [dict get $source mean_square]} {
        Fail tone [format "VS holds %.1f %% of its power at %g Hz, not a tone there" \
            [expr {50.0 * $emf * $emf / [dict get $source mean_square]}] $frequency]
    }
    return [dict create gain_db [expr {20.0 * log10($amplitude / $emf)}] emf $emf periods [dict get $output periods]]
}

# Available power (dBm) of a differential source of EMF amplitude emf (V) and zport ohm per side
proc gomid::measure::available_dbm {emf zport} {
    if {![string is double -strict $zport] || $zport <= 0} {
        Fail port "port impedance '$zport' is not a positive number"
    }
    if {$emf <= 0.0} {
        Fail zero "EMF amplitude '$emf' is not positive"
    }
    return [expr {10.0 * log10($emf * $emf / (16.0 * $zport)) + 30.0}]
}

# Input 1 dB point from steps of available power (dBm) and gain (dB). The lowest step is the reference and
# must lie at ceiling dBm or below. The point is interpolated in dB between the first two steps that straddle
# 1 dB of compression; where no step reaches it, the top step is returned as a lower bound (bound 1).
proc gomid::measure::compression_point {steps {ceiling -26.0}} {
    variable step_spacing
    variable reference_slack
    if {[llength $steps] < 2} {
        Fail steps "a 1 dB point needs a reference step and at least one more, not [llength $steps]"
    }
    set sorted [lsort -real -index 0 $steps]
    foreach lower [lrange $sorted 0 end-1] higher [lrange $sorted 1 end] {
        if {[lindex $higher 0] - [lindex $lower 0] < $step_spacing} {
            Fail steps "two steps lie at [format %.3f [lindex $lower 0]] dBm"
        }
    }
    lassign [lindex $sorted 0] reference reference_gain
    if {$reference > $ceiling + $reference_slack} {
        Fail steps "the reference step lies at [format %.3f $reference] dBm, above $ceiling dBm"
    }

    set compression {}
    foreach step $sorted {
        lappend compression [list [lindex $step 0] [expr {$reference_gain - [lindex $step 1]}]]
    }
    foreach below [lrange $compression 0 end-1] above [lrange $compression 1 end] {
        lassign $below p0 c0
        lassign $above p1 c1
        if {$c1 >= 1.0} {
            set point [expr {$p0 + (1.0 - $c0) * ($p1 - $p0) / ($c1 - $c0)}]
            return [dict create p1db_dbm $point bound 0 reference_dbm $reference gain_db $reference_gain \
                compression $compression]
        }
    }
    return [dict create p1db_dbm [lindex $sorted end 0] bound 1 reference_dbm $reference \
        gain_db $reference_gain compression $compression]
}

# 1 dB point of each state from its steps (read_steps), the tone's frequency and the port impedance per side
proc gomid::measure::state_compression {steps frequency zport {ceiling -26.0}} {
    set results {}
    dict for {state blocks} $steps {
        set points {}
        foreach rows $blocks {
            set tone [tone_gain $rows $frequency]
            lappend points [list [available_dbm [dict get $tone emf] $zport] [dict get $tone gain_db]]
        }
        if {[catch {compression_point $points $ceiling} result]} {
            Fail steps "state $state: $result"
        }
        dict set results $state $result
    }
    return $results
}

# Least 1 dB point over the states; a lower bound only when that state's value is one
proc gomid::measure::least_p1db {results} {
    if {[dict size $results] == 0} {
        Fail empty "no state to take a 1 dB point from"
    }
    set least Inf
    dict for {state result} $results {
        set point [dict get $result p1db_dbm]
        if {$point < $least || ($point == $least && ![dict get $result bound])} {
            set least $point
            set worst $state
        }
    }
    return [dict create p1db_dbm $least state $worst bound [dict get $results $worst bound]]
}

# Banks

# Admittance I / V of each gate, as pairs of real and imaginary part, and the frequency, from a row of frequency
# and, for each gate, its current's and voltage's real and imaginary parts
proc gomid::measure::Admittances {row} {
    set values [lassign $row f]
    if {![string is double -strict $f] || $f <= 0} {
        Fail garbled "bank row: frequency '$f' is not positive"
    }
    if {[llength $values] == 0 || [llength $values] % 4} {
        Fail garbled "bank row: [llength $values] values, not a current and a voltage a gate"
    }
    set admittances {}
    foreach {ire iim vre vim} $values {
        set squared [expr {$vre * $vre + $vim * $vim}]
        if {$squared == 0.0} {
            Fail garbled "bank row: a gate voltage of zero"
        }
        lappend admittances [list [expr {($ire * $vre + $iim * $vim) / $squared}] [expr {($iim * $vre - $ire * $vim) / $squared}]]
    }
    return [list $f $admittances]
}

# Per-side capacitance (F) of each gate in a row of frequency and, for each gate, its current's and voltage's
# real and imaginary parts: Im(I / V) / omega
proc gomid::measure::gate_capacitances {row} {
    lassign [Admittances $row] f admittances
    return [lmap admittance $admittances {expr {[lindex $admittance 1] / (2.0 * acos(-1) * $f)}}]
}

# Per-side conductance (S) of each gate in the same row: Re(I / V)
proc gomid::measure::gate_conductances {row} {
    lassign [Admittances $row] f admittances
    return [lmap admittance $admittances {lindex $admittance 0}]
}

# Smallest bank unit per side from a unit table of state 0 (off) and state 1 (on), each one row of the p and n
# gates: the mean of their on less off capacitance
proc gomid::measure::bank_unit {states} {
    if {[dict size $states] != 2} {
        Fail states "bank unit: [dict size $states] states, not off and on"
    }
    set off [gate_capacitances [lindex [dict get $states 0] 0]]
    set on [gate_capacitances [lindex [dict get $states 1] 0]]
    if {[llength $off] != 2} {
        Fail garbled "bank unit: [llength $off] gates, not p and n"
    }
    set unit [expr {([lindex $on 0] - [lindex $off 0] + [lindex $on 1] - [lindex $off 1]) / 2.0}]
    if {$unit <= 0} {
        Fail unit [format "bank unit: on less off is %.4g F, not positive" $unit]
    }
    return $unit
}

# Largest |C_I - C_Q| per side over the states, in units, from one row a state of the ip, in, qp and qn gates
proc gomid::measure::bank_balance {states unit} {
    if {![string is double -strict $unit] || $unit <= 0} {
        Fail unit "bank balance: unit '$unit' is not a positive capacitance"
    }
    set worst -1.0
    dict for {state rows} $states {
        if {[llength $rows] != 1} {
            Fail garbled "bank balance: state $state has [llength $rows] rows, not one"
        }
        set farads [gate_capacitances [lindex $rows 0]]
        if {[llength $farads] != 4} {
            Fail garbled "bank balance: [llength $farads] gates, not ip, in, qp and qn"
        }
        lassign $farads ip in qp qn
        set ci [expr {($ip + $in) / 2.0}]
        set cq [expr {($qp + $qn) / 2.0}]
        set units [expr {abs($ci - $cq) / $unit}]
        if {$units > $worst} {
            set worst $units
            set result [dict create units $units state $state ci $ci cq $cq]
        }
    }
    return $result
}
