# Quadrature filter sizing

namespace eval gomid::filter {
    namespace export size stretch quadrature_error stagger describe

    # Stage resistance: the low end of the range keeps the I-versus-Q load sensitivity down, the
    # high end keeps the filter loss down, and 70 ohm was the better trade in the filter study
    variable stage_resistance 70.0

    # Resistor width (um) and the PCell grid (um)
    variable resistor_width 4.0
    variable grid 0.005

    # Points over the stretched band and steps of the stagger search
    variable band_points 201
    variable search_steps 80
}

# Complex helpers, a number is {re im}
proc gomid::filter::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc gomid::filter::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc gomid::filter::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc gomid::filter::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc gomid::filter::carg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

# Read one parameter of one section of a corner library
proc gomid::filter::lib_param {path section name} {
    if {![file readable $path]} {
        return -code error -errorcode {GOMID SIZE library} "corner library $path is not readable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> found]} {
            set inside [string equal -nocase $found $section]
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\[-+*.0-9eE\]+)\$" $line -> value]} {
            return [expr $value]
        }
    }
    return -code error -errorcode {GOMID SIZE library} "no $name in section $section of $path"
}

# Read a parameter of the rppd model from the kit's resistor models
proc gomid::filter::rppd_param {folder name} {
    set path [file join $folder resistors_mod.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase "\\.model\\s+res_rppd\\s+r3_cmc(.*?)\\.ends" $text -> body]
            || ![regexp -nocase "\\+$name=(\[-+.0-9eE\]+)" $body -> value]} {
        return -code error -errorcode {GOMID SIZE library} "no $name in the rppd model of $path"
    }
    return $value
}

# Spread of the RC product over the corner libraries and the temperature range
proc gomid::filter::stretch {spec} {
    set resistors [gomid::spec::corner_lib $spec res]
    set capacitors [gomid::spec::corner_lib $spec cap]
    set folder [file dirname $resistors]
    set sheet_typ [lib_param $resistors res_typ rsh_rppd]
    set area_typ [lib_param $capacitors cap_typ cap_carea]
    set tc1 [rppd_param $folder tc1]
    set tc2 [rppd_param $folder tc2]
    set low Inf
    set high -Inf
    foreach section {typ bcs wcs} {
        set sheet [expr {[lib_param $resistors res_$section rsh_rppd] / $sheet_typ}]
        set area [expr {[lib_param $capacitors cap_$section cap_carea] / $area_typ}]
        foreach temp [dict get $spec temperature] {
            set rise [expr {$temp - 27.0}]
            set drift [expr {1.0 + $tc1 * $rise + $tc2 * $rise * $rise}]
            set factor [expr {$sheet * $area * $drift}]
            set low [expr {min($low, $factor)}]
            set high [expr {max($high, $factor)}]
        }
    }
    return [dict create low $low high $high tc1 $tc1 tc2 $tc2 sheet $sheet_typ area $area_typ]
}

# Quadrature error (deg) of the ideal two-stage filter at f, poles f1 then f2, by equation (2)
proc gomid::filter::quadrature_error {f f1 f2} {
    set one {1.0 0.0}
    set s1 [list 0.0 [expr {double($f) / $f1}]]
    set s2 [list 0.0 [expr {double($f) / $f2}]]
    set ratio1 [cdiv [csub $one $s1] [cadd $one $s1]]
    set ratio2 [cdiv [csub $ratio1 $s2] [cadd $one [cmul $ratio1 $s2]]]
    set degrees [expr {-[carg $ratio2] * 180.0 / acos(-1)}]
    return [expr {abs($degrees - 90.0)}]
}

# Worst quadrature error over a band
proc gomid::filter::worst_error {low high f1 f2} {
    variable band_points
    set worst 0.0
    set ratio [expr {double($high) / $low}]
    for {set index 0} {$index < $band_points} {incr index} {
        set f [expr {$low * pow($ratio, double($index) / ($band_points - 1))}]
        set worst [expr {max($worst, [quadrature_error $f $f1 $f2])}]
    }
    return $worst
}

# Poles placed symmetrically about the band's geometric centre, their ratio by golden section
proc gomid::filter::stagger {low high} {
    variable search_steps
    set centre [expr {sqrt(double($low) * $high)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a 1.0
    set b [expr {sqrt(double($high) / $low) * 1.5}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [worst_error $low $high [expr {$centre / $c}] [expr {$centre * $c}]]
    set fd [worst_error $low $high [expr {$centre / $d}] [expr {$centre * $d}]]
    for {set step 0} {$step < $search_steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [worst_error $low $high [expr {$centre / $c}] [expr {$centre * $c}]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [worst_error $low $high [expr {$centre / $d}] [expr {$centre * $d}]]
        }
    }
    set spread [expr {($a + $b) / 2.0}]
    set f1 [expr {$centre / $spread}]
    set f2 [expr {$centre * $spread}]
    return [dict create f1 $f1 f2 $f2 error [worst_error $low $high $f1 $f2]]
}

# rppd length (um) for a resistance at width w (um): sheet part plus the two heads of the kit's model
proc gomid::filter::resistor_length {ohm w sheet} {
    variable grid
    set heads [expr {2.0 * 35e-6 / ($w * 1e-6)}]
    set length [expr {($ohm - $heads) * ($w + 0.006) / $sheet}]
    set length [expr {round($length / $grid) * $grid}]
    if {$length < 0.5} {
        return -code error -errorcode {GOMID SIZE resistor} \
            "rppd of [format %.1f $ohm] ohm at w = $w um is shorter than the kit's 0.5 um"
    }
    return $length
}

proc gomid::filter::resistor_value {w l sheet} {
    return [expr {$sheet * $l / ($w + 0.006) + 2.0 * 35e-6 / ($w * 1e-6)}]
}

# Square cmim side (um) for a capacitance (F): the area term (F/um2) plus the 40 aF/um edge term
proc gomid::filter::capacitor_side {farad area} {
    variable grid
    set a $area
    set b 0.16e-15
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $farad)) / (2.0 * $a)}]
    set side [expr {round($side / $grid) * $grid}]
    if {$side < 1.14} {
        return -code error -errorcode {GOMID SIZE capacitor} "cmim of [format %.3g $farad] F is under the kit's smallest"
    }
    return $side
}

proc gomid::filter::capacitor_value {side area} {
    return [expr {$area * $side * $side + 0.04e-15 * 4.0 * $side}]
}

# Size the filter: poles, R and C of both stages, and the spirals
proc gomid::filter::size {spec} {
    variable stage_resistance
    variable resistor_width
    set pi [expr {acos(-1)}]
    lassign [dict get $spec band] band_low band_high
    set spread [stretch $spec]
    set low [expr {$band_low * [dict get $spread low]}]
    set high [expr {$band_high * [dict get $spread high]}]

    # Poles over the stretched band, the low one first for the lower loss
    set poles [stagger $low $high]
    set sheet [dict get $spread sheet]
    set area [dict get $spread area]
    set stages {}
    foreach stage {1 2} pole [list [dict get $poles f1] [dict get $poles f2]] {
        set length [resistor_length $stage_resistance $resistor_width $sheet]
        set ohm [resistor_value $resistor_width $length $sheet]
        set side [capacitor_side [expr {1.0 / (2.0 * $pi * $ohm * $pole)}] $area]
        set farad [capacitor_value $side $area]
        dict set stages $stage [dict create pole $pole \
            r [dict create w_um $resistor_width l_um $length ohm $ohm] \
            c [dict create w_um $side l_um $side farad $farad]]
    }

    # Spiral for the mid-band boost, omega0 = sqrt(2/(L C)) with the load and the spiral's own C
    set centre [expr {sqrt(double($band_low) * $band_high)}]
    set omega [expr {2.0 * $pi * $centre}]
    set load [dict get $spec filter_load]
    set node [expr {[dict get $stages 2 c farad] + $load}]
    set own 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set target [expr {2.0 / ($omega * $omega * ($node + $own))}]
        set geometry [gomid::spiral::solve_geometry $target]
        dict with geometry {
            set own [expr {[gomid::spiral::capacitance $w $s $d $nr_r] / 4.0}]
        }
    }
    set ctot [gomid::spiral::capacitance {*}[dict values [dict filter $geometry key w s d nr_r]]]
    lassign [dict get $spec spiral_q] q qfreq qtemp
    set inductance [dict get $geometry inductance]
    set boost [expr {sqrt(1.0 + pow($omega * [dict get $stages 1 r ohm] * [dict get $stages 1 c farad], 2))}]
    dict set geometry target $target
    dict set geometry c_total $ctot
    dict set geometry c_end [expr {$ctot / 4.0}]
    dict set geometry c_tap [expr {$ctot / 2.0}]
    dict set geometry r_series [gomid::spiral::series_r $inductance $q $qfreq]
    dict set geometry resonance [expr {sqrt(2.0 / ($inductance * ($node + $ctot / 4.0))) / (2.0 * $pi)}]

    return [dict create \
        band [list $band_low $band_high] \
        stretched [list $low $high] \
        spread $spread \
        poles $poles \
        stage1 [dict get $stages 1] \
        stage2 [dict get $stages 2] \
        load $load \
        centre $centre \
        boost_db [expr {20.0 * log10($boost)}] \
        spiral $geometry]
}

# What the sizing chose, and why
proc gomid::filter::describe {sizing} {
    set lines {}
    lassign [dict get $sizing band] low high
    lassign [dict get $sizing stretched] slow shigh
    set spread [dict get $sizing spread]
    lappend lines [format "band %.2f to %.2f GHz, stretched to %.2f to %.2f GHz by RC x%.3f to x%.3f (corner libraries and rppd drift over temperature)" \
        [expr {$low / 1e9}] [expr {$high / 1e9}] [expr {$slow / 1e9}] [expr {$shigh / 1e9}] \
        [dict get $spread low] [dict get $spread high]]
    lappend lines [format "poles %.3f and %.3f GHz staggered for the least worst quadrature error, %.2f deg ideal over the stretched band" \
        [expr {[dict get $sizing poles f1] / 1e9}] [expr {[dict get $sizing poles f2] / 1e9}] [dict get $sizing poles error]]
    foreach stage {stage1 stage2} {
        set r [dict get $sizing $stage r]
        set c [dict get $sizing $stage c]
        lappend lines [format "%s: rppd w %.3f um l %.3f um (%.2f ohm), cmim %.3f x %.3f um (%.1f fF)" \
            $stage [dict get $r w_um] [dict get $r l_um] [dict get $r ohm] \
            [dict get $c w_um] [dict get $c l_um] [expr {[dict get $c farad] * 1e15}]]
    }
    set spiral [dict get $sizing spiral]
    lappend lines [format "spiral: target %.3f nH for a boost centred at %.2f GHz with %.0f fF of load per side" \
        [expr {[dict get $spiral target] * 1e9}] [expr {[dict get $sizing centre] / 1e9}] [expr {[dict get $sizing load] * 1e15}]]
    lappend lines [format "spiral: inductor3 w %g um s %g um d %.2f um (PCell floor %.2f) nr_r %d, outer %.1f um, %.3f nH, %.1f fF to substrate, %.2f ohm, resonance %.2f GHz" \
        [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [dict get $spiral min_d] [dict get $spiral nr_r] \
        [dict get $spiral outer] [expr {[dict get $spiral inductance] * 1e9}] [expr {[dict get $spiral c_total] * 1e15}] \
        [dict get $spiral r_series] [expr {[dict get $spiral resonance] / 1e9}]]
    lappend lines [format "boost |H| at the centre sqrt(1 + (w0 R1 C1)^2) = %.2f dB" [dict get $sizing boost_db]]
    return [join $lines \n]
}
