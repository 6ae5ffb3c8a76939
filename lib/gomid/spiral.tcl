# Spiral geometry and lumped model

namespace eval gomid::spiral {
    namespace export inductance min_diameter metal_length capacitance series_r solve_geometry model_text write_model \
        skin_factor metal_parts metal_r metal_q check_q

    # TopMetal2 to substrate, the figures of the kit's Magic extraction rules (aF/um2 and aF/um)
    variable area_cap 3.233
    variable fringe_cap 31.175

    # Typical sheet resistance (ohm/sq) at 27 C, thickness (um) and temperature coefficient (1/K) of the
    # top metals, and TopVia2 per via, from the SG13G2 Process Specification Rev. 1.2, sections 2.13, 2.14
    # and 2.16. The via figure comes from a via chain, so it holds some link metal as well.
    variable top2 {sheet 11e-3 thickness 3.0 tc 3.8e-3}
    variable top1 {sheet 18e-3 thickness 2.0 tc 3.7e-3}
    variable via_r 1.1

    # TopMetal2's rise per kelvin, which the lumped model's series R follows
    variable metal_tc [dict get $top2 tc]

    # Drawing grid of the kit's inductor PCells (um)
    variable grid 0.01
    variable space 2.1
    # Odd turns of inductor3 draw a coil that breaks TM2.b and that the kit's LVS deck reads with s = 0
    variable widths {4 5 6}
    variable turns {2 4}
}

# Truncate to the 5 nm grid the way the PCells' GridFix does, with its epsilon of 0.001 grid steps
proc gomid::spiral::snap {value} {
    return [expr {int($value / 0.005 + 0.001) * 0.005}]
}

# Smallest inner diameter that the inductor PCells draw (um); a smaller d is raised to this silently
proc gomid::spiral::min_diameter {w s turns} {
    set root2 [expr {sqrt(2.0)}]
    set grow [expr {1.0 + $root2}]
    if {$turns == 1} {
        return [expr {[snap [expr {($s + 2.0 * $w) * $grow / 2.0 + 0.02}]] * 2.0}]
    }
    set cross [expr {[snap [expr {$w / $root2 + $s / 2.0}]] + [snap [expr {$s * 0.4143}]]}]
    if {$turns == 2} {
        return [snap [expr {($cross + 0.02 + $w) * 2.0 * $grow + 0.01}]]
    }
    return [snap [expr {($cross * 2.0 + 2.0 * $s + 4.0 * $w) * $grow}]]
}

# Outer diameter of an octagonal spiral (um)
proc gomid::spiral::outer_diameter {w s d turns} {
    return [expr {$d + 2.0 * $turns * $w + 2.0 * ($turns - 1) * $s}]
}

# Inductance (H) of an octagonal spiral, current-sheet expression of Mohan et al.
proc gomid::spiral::inductance {w s d turns} {
    set outer [outer_diameter $w $s $d $turns]
    set mean [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    set mu0 [expr {4e-7 * acos(-1)}]
    return [expr {$mu0 * $turns * $turns * $mean * 1e-6 * 1.07 / 2.0 * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
}

# Centre-line length of all turns (um); an octagon of flat-to-flat size D has perimeter 8 D tan(22.5 deg)
proc gomid::spiral::metal_length {w s d turns} {
    set side [expr {8.0 * tan(acos(-1) / 8.0)}]
    set length 0.0
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {$d + $w + 2.0 * $turn * ($w + $s)}]
        set length [expr {$length + $side * $across}]
    }
    return $length
}

# Capacitance (F) of the spiral's metal to substrate, area plus both edges
proc gomid::spiral::capacitance {w s d turns} {
    variable area_cap
    variable fringe_cap
    set length [metal_length $w $s $d $turns]
    return [expr {($length * $w * $area_cap + 2.0 * $length * $fringe_cap) * 1e-18}]
}

# Series resistance (ohm) at 27 C for quality factor q at frequency f
proc gomid::spiral::series_r {inductance q f} {
    return [expr {2.0 * acos(-1) * $f * $inductance / $q}]
}

# Geometry for a target differential inductance: the smallest outer size among the PCell's legal drawings
proc gomid::spiral::solve_geometry {target} {
    variable widths
    variable turns
    variable space
    variable grid
    set best {}
    foreach count $turns {
        foreach w $widths {
            set floor [min_diameter $w $space $count]
            if {[inductance $w $space $floor $count] > $target} {
                continue
            }

            # Bisect the inner diameter, inductance rises with it
            set low $floor
            set high 2000.0
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {($low + $high) / 2.0}]
                if {[inductance $w $space $middle $count] < $target} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set d [expr {round($low / $grid) * $grid}]
            if {$d < $floor} {
                set d $floor
            }
            set d [format %.2f $d]
            set outer [outer_diameter $w $space $d $count]
            if {$best eq "" || $outer < [dict get $best outer] - 1e-9} {
                set best [dict create w $w s $space d $d nr_r $count outer $outer \
                    min_d $floor inductance [inductance $w $space $d $count]]
            }
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {GOMID SIZE spiral} \
            "no inductor3 drawing reaches [format %.3g $target] H: the smallest legal spiral is larger"
    }
    return $best
}

# The lumped model, with L, R and C as expressions of the drawn geometry
proc gomid::spiral::model_text {q frequency qtemp source} {
    variable area_cap
    variable fringe_cap
    variable metal_tc
    set perimeter [expr {8.0 * tan(acos(-1) / 8.0)}]
    set mu0 [expr {4e-7 * acos(-1)}]
    set lines [list \
        "* Lumped spiral models" \
        "* Written by gomid netlist (lib/gomid/spiral.tcl) from $source. Do not edit." \
        "* No field solver is installed, so each spiral is lumped: L by the current-sheet expression of" \
        "* Mohan et al., series R from Q = $q at [format %g $frequency] Hz and $qtemp C with the top metal's" \
        "* temperature coefficient, and C to substrate from the metal area and edges. cpar = 0 leaves the" \
        "* capacitance out where an extraction lists it as explicit capacitors. R scales from 27 C (TNOM)." \
        "" \
        ".subckt inductor3 a c b sub w=6u s=2.1u d=100u nr_r=2 cpar=1" \
        ".param wu = {w*1e6} su = {s*1e6} du = {d*1e6}" \
        ".param dout = {du + 2*nr_r*wu + 2*(nr_r-1)*su}" \
        ".param fill = {(dout-du)/(dout+du)}" \
        ".param ltot = {[format %.10g $mu0]*nr_r*nr_r*(dout+du)/2*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}" \
        ".param rtot = {[format %.10g [expr {2.0 * acos(-1)}]]*[format %g $frequency]*ltot/[format %g $q]/(1 + [format %g $metal_tc]*([format %g $qtemp] - 27))}" \
        ".param run = {[format %.8f $perimeter]*nr_r*(du + wu + (nr_r-1)*(wu+su))}" \
        ".param ctot = {(run*wu*[format %g $area_cap] + 2*run*[format %g $fringe_cap])*1e-18}" \
        "L1 a n1 {ltot/2}" \
        "R1 n1 c {rtot/2} tc1=[format %g $metal_tc]" \
        "L2 c n2 {ltot/2}" \
        "R2 n2 b {rtot/2} tc1=[format %g $metal_tc]" \
        "C1 a sub {cpar*ctot/4}" \
        "C2 b sub {cpar*ctot/4}" \
        "C3 c sub {cpar*ctot/2}" \
        ".ends inductor3" \
        ]
    return "[join $lines \n]\n"
}

proc gomid::spiral::write_model {path q frequency qtemp source} {
    set channel [open $path w]
    puts -nonewline $channel [model_text $q $frequency $qtemp $source]
    close $channel
    return $path
}

# Metal-only series resistance

proc gomid::spiral::Refuse {message} {
    return -code error -level 2 -errorcode {GOMID SPIRAL input} $message
}

proc gomid::spiral::CheckDrawing {w s d turns} {
    foreach {name value} [list w $w s $s d $d] {
        if {![string is double -strict $value] || !($value > 0.0) || $value > 1e4} {
            Refuse "spiral: $name '$value' is not a size in um above zero"
        }
    }
    if {![string is integer -strict $turns] || $turns < 2 || $turns % 2} {
        Refuse "spiral: turns '$turns' is not an even count of 2 or more, as inductor3 draws"
    }
}

proc gomid::spiral::CheckCorner {frequency temperature} {
    if {![string is double -strict $frequency] || !($frequency >= 0.0) || $frequency > 1e12} {
        Refuse "spiral: frequency '$frequency' is not a frequency in Hz of zero or more"
    }
    if {![string is double -strict $temperature] || !($temperature >= -55.0 && $temperature <= 150.0)} {
        Refuse "spiral: temperature '$temperature' is not within -55..150 C"
    }
}

# R(f)/R(DC) of a rectangular conductor w by t (um) of resistivity rho (ohm m): the current is taken as
# uniform within one skin depth delta = sqrt(rho/(pi f mu0)) of the surface, so the area that carries it is
# w t - (w - 2 delta)(t - 2 delta), or all of w t where the skin is deeper than half a side
proc gomid::spiral::skin_factor {w t rho frequency} {
    if {$frequency == 0.0} {
        return 1.0
    }
    set mu0 [expr {4e-7 * acos(-1)}]
    set delta [expr {sqrt($rho / (acos(-1) * $frequency * $mu0)) * 1e6}]
    set core [expr {max(0.0, $w - 2.0 * $delta) * max(0.0, $t - 2.0 * $delta)}]
    return [expr {$w * $t / ($w * $t - $core)}]
}

proc gomid::spiral::Metal {layer length w frequency temperature} {
    set heat [expr {1.0 + [dict get $layer tc] * ($temperature - 27.0)}]
    set rho [expr {[dict get $layer sheet] * [dict get $layer thickness] * 1e-6 * $heat}]
    set dc [expr {$length / $w * [dict get $layer sheet] * $heat}]
    return [expr {$dc * [skin_factor $w [dict get $layer thickness] $rho $frequency]}]
}

# Series R (ohm) of the drawn inductor3 between its ends, by part, from the metal alone:
#   R = sum over parts of (length / w) x sheet x (1 + tc (T - 27)) x skin_factor, plus the TopVia2 arrays.
# The TopMetal2 turns follow the model's centre line. Each crossing of two turns, as the PCell draws it,
# takes a span of 2 x_via + w off one turn, runs it on TopMetal1 under the other, and adds a 45 degree
# jog of w + s to both paths, with a TopVia2 array of round((w + 0.06)/1.96 - 0.5) squared vias at each
# end. Both ends reach the inner turn on TopMetal1 leads from the pins 30 um below the coil, through one
# more array each. The kit gives no temperature coefficient for TopVia2, so TopMetal1's is used.
# Current crowding between turns and loss in the substrate are left out. Both only add to R, so omega L / R
# is an upper bound on the Q that the metal allows, except for the link metal inside the via chain figure.
proc gomid::spiral::metal_parts {w s d turns frequency temperature} {
    variable top1
    variable top2
    variable via_r
    variable grid
    CheckDrawing $w $s $d $turns
    CheckCorner $frequency $temperature

    # Lengths of the drawing (um)
    set crossings [expr {$turns - 1}]
    set crossing [expr {[snap [expr {$w / sqrt(2.0) + $s / 2.0}]] + [snap [expr {$s * 0.4143}]] + 2.0 * $grid}]
    set span [expr {2.0 * $crossing + $w}]
    set jog [expr {(sqrt(2.0) - 1.0) * ($w + $s)}]
    set turn_length [expr {[metal_length $w $s $d $turns] + $crossings * ($jog - $span)}]
    set lead_length [expr {30.0 + ($turns - 0.5) * $w + ($turns - 1) * $s}]
    set under_length [expr {$span + $jog}]
    set side [expr {round(($w + 0.06) / 1.96 - 0.5)}]

    set heat [expr {1.0 + [dict get $top1 tc] * ($temperature - 27.0)}]
    return [dict create \
        turns [Metal $top2 $turn_length $w $frequency $temperature] \
        leads [Metal $top1 [expr {2.0 * $lead_length}] $w $frequency $temperature] \
        underpasses [Metal $top1 [expr {$crossings * $under_length}] $w $frequency $temperature] \
        vias [expr {2.0 * $turns * $via_r / ($side * $side) * $heat}] \
        lengths [dict create turns $turn_length lead $lead_length underpass $under_length] \
        vias_per_array [expr {$side * $side}]]
}

proc gomid::spiral::metal_r {w s d turns frequency temperature} {
    set parts [metal_parts $w $s $d $turns $frequency $temperature]
    return [expr {[dict get $parts turns] + [dict get $parts leads] + [dict get $parts underpasses] + [dict get $parts vias]}]
}

# omega L / R with the model's L and the metal-only R
proc gomid::spiral::metal_q {w s d turns frequency temperature} {
    if {![string is double -strict $frequency] || !($frequency > 0.0)} {
        Refuse "spiral: Q needs a frequency in Hz above zero, not '$frequency'"
    }
    set r [metal_r $w $s $d $turns $frequency $temperature]
    return [expr {2.0 * acos(-1) * $frequency * [inductance $w $s $d $turns] / $r}]
}

# Refuse a stated Q above what the metal of the drawing allows; return the metal-only Q
proc gomid::spiral::check_q {stated_q frequency temperature geometry} {
    if {![string is double -strict $stated_q] || !($stated_q > 0.0)} {
        return -code error -errorcode {GOMID SPEC spiral_q} "spec key 'spiral_q': Q '$stated_q' is not a number above zero"
    }
    foreach key {w s d nr_r} {
        if {[catch {dict get $geometry $key} value]} {
            Refuse "spiral: geometry '$geometry' has no $key"
        }
        set $key $value
    }
    set metal [metal_q $w $s $d $nr_r $frequency $temperature]
    if {$stated_q > $metal} {
        return -code error -errorcode {GOMID SPEC spiral_q} [format \
            "spec key 'spiral_q': the stated Q of %g at %g Hz and %g C is above %.2f, the Q that the metal of the drawn inductor3 (w %g um, s %g um, d %g um, %d turns) allows with skin effect and before current crowding and substrate loss" \
            $stated_q $frequency $temperature $metal $w $s $d $nr_r]
    }
    return $metal
}
