# Spiral geometry and lumped model

namespace eval gomid::spiral {
    namespace export inductance min_diameter metal_length capacitance series_r solve_geometry model_text write_model

    # TopMetal2 to substrate, the figures of the kit's Magic extraction rules (aF/um2 and aF/um)
    variable area_cap 3.233
    variable fringe_cap 31.175

    # Aluminium top metal, resistance rise per kelvin
    variable metal_tc 3.5e-3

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
