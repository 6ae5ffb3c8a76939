# Quadrature filter sizing

namespace eval gomid::filter {
    namespace export size spread stagger describe response equation1 study

    # Stage resistances that the study compares (ohm); the sizing takes the least that meets the gain budget
    variable candidates {70 80 90 100 110 120 130 140}

    # Filter S21 at the band middle and the slow corner that the system budget assumes (dB): every dB above it
    # costs a dB of input P1dB, every dB below it a dB of mean gain
    variable gain_budget -3.0

    # Quadrature row and the share of it kept for layout asymmetry (deg), for the bank unit the study allows
    variable phase_row 4.0
    variable layout_allowance 1.0

    # Resistor width (um) and the PCell grid (um)
    variable resistor_width 4.0
    variable grid 0.005

    # Points over the stretched band and steps of the stagger search
    variable band_points 201
    variable search_steps 80

    # Points over the band in the study, and the extra load on I+ for the imbalance sensitivity
    variable study_points 41
    variable imbalance 5e-15

    # Square cmim that stands for the capacitors in the study's spread runs (um)
    variable reference_side 12.0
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
    set norm [expr {double($br * $br + $bi * $bi)}]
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

proc gomid::filter::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Solve a complex linear system by elimination with partial pivoting
proc gomid::filter::solve {matrix rhs} {
    set size [llength $rhs]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        set best -1.0
        for {set row $col} {$row < $size} {incr row} {
            set magnitude [cabs [lindex $matrix $row $col]]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $row
            }
        }
        if {$best <= 0.0} {
            return -code error -errorcode {GOMID SIZE singular} "the filter network is singular at node $col"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $col]
            lset matrix $col $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $col]
            lset rhs $col $swap
        }
        set diagonal [lindex $matrix $col $col]
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $col] $diagonal]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $col $k]]]
            }
            lset rhs $row [csub [lindex $rhs $row] [cmul $factor [lindex $rhs $col]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $result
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

# Add an admittance between two nodes of a matrix, or to ground when the second is empty
proc gomid::filter::stamp {matrixName first second admittance} {
    upvar 1 $matrixName matrix
    lset matrix $first $first [cadd [lindex $matrix $first $first] $admittance]
    if {$second eq ""} {
        return
    }
    set negative [csub {0.0 0.0} $admittance]
    lset matrix $second $second [cadd [lindex $matrix $second $second] $admittance]
    lset matrix $first $second [cadd [lindex $matrix $first $second] $negative]
    lset matrix $second $first [cadd [lindex $matrix $second $first] $negative]
}

# Admittance of a resistor r in series with a capacitor c (c of Inf is a short) at angular frequency w
proc gomid::filter::branch {w r c} {
    if {$c == Inf} {
        return [list [expr {1.0 / $r}] 0.0]
    }
    return [cdiv [list 0.0 [expr {$w * $c}]] [list 1.0 [expr {$w * $r * $c}]]]
}

# The two-stage filter with a spiral across each output pair, driven by 1 V of differential EMF through
# zport per side. Phase k of a stage takes R from input k and C from input k-1, as the netlist writes it.
# Each spiral end sees half of the spiral's R + jwL to its centre tap, which is an AC ground. Nodes: 0 and 1
# the inputs, 2 to 5 the middle, 6 to 9 the outputs ip qp in qn; admittances adds a complex load to each output.
proc gomid::filter::nodal {network f} {
    set network [dict merge {spiral {} wire {r1 0.0 r2 0.0 c1 0.0 c2 0.0} node 0.0 input 0.0 admittances {}} $network]
    dict with network {}
    set w [expr {2.0 * acos(-1) * $f}]
    set matrix [lrepeat 10 [lrepeat 10 {0.0 0.0}]]
    set rhs [lrepeat 10 {0.0 0.0}]

    # Source, 0.5 V a side
    foreach port {0 1} emf {0.5 -0.5} {
        stamp matrix $port {} [list [expr {1.0 / $zport}] [expr {$w * $input}]]
        lset rhs $port [list [expr {$emf / $zport}] 0.0]
    }

    # Stages: inputs {inp inp inn inn}, middle nodes 2..5, outputs 6..9 (ip qp in qn)
    set inputs {0 0 1 1}
    foreach k {0 1 2 3} {
        set previous [expr {($k + 3) % 4}]
        stamp matrix [lindex $inputs $k] [expr {2 + $k}] [branch $w [expr {$r1 + [dict get $wire r1]}] Inf]
        stamp matrix [expr {2 + $k}] [lindex $inputs $previous] [branch $w [dict get $wire c1] $c1]
        stamp matrix [expr {2 + $k}] [expr {6 + $k}] [branch $w [expr {$r2 + [dict get $wire r2]}] Inf]
        stamp matrix [expr {6 + $k}] [expr {2 + $previous}] [branch $w [dict get $wire c2] $c2]
    }

    # Loads, wiring and the spirals
    foreach k {0 1 2 3} load $loads {
        set shunt [expr {$load + $node}]
        if {[dict size $spiral]} {
            set shunt [expr {$shunt + [dict get $spiral c_end]}]
            set half [list [expr {[dict get $spiral r] / 2.0}] [expr {$w * [dict get $spiral l] / 2.0}]]
            stamp matrix [expr {6 + $k}] {} [cdiv {1.0 0.0} $half]
        }
        stamp matrix [expr {6 + $k}] {} [list 0.0 [expr {$w * $shunt}]]
        if {[llength $admittances]} {
            stamp matrix [expr {6 + $k}] {} [lindex $admittances $k]
        }
    }
    return [list $matrix $rhs]
}

proc gomid::filter::response {network f} {
    lassign [nodal $network $f] matrix rhs
    set voltages [solve $matrix $rhs]
    set zport [dict get $network zport]
    set vin [csub [lindex $voltages 0] [lindex $voltages 1]]
    set iin [cdiv [csub {0.5 0.0} [lindex $voltages 0]] [list $zport 0.0]]
    return [dict create \
        vi [csub [lindex $voltages 6] [lindex $voltages 8]] \
        vq [csub [lindex $voltages 7] [lindex $voltages 9]] \
        vin $vin iin $iin vs {1.0 0.0} \
        middle [lrange $voltages 2 5]]
}

# The filter seen from its four outputs: open-circuit voltages and the 4 x 4 impedance matrix, so that loads
# can be added later without solving the whole network again
proc gomid::filter::output_model {network f} {
    lassign [nodal $network $f] matrix rhs
    set open [lrange [solve $matrix $rhs] 6 9]
    set columns {}
    foreach k {0 1 2 3} {
        set unit [lrepeat 10 {0.0 0.0}]
        lset unit [expr {6 + $k}] {1.0 0.0}
        lappend columns [lrange [solve $matrix $unit] 6 9]
    }
    set impedance {}
    foreach row {0 1 2 3} {
        lappend impedance [lmap column $columns {lindex $column $row}]
    }
    return [dict create open $open impedance $impedance]
}

# Output voltages of an output model with a complex load admittance on each output: (1 + Z Y) V = Voc
proc gomid::filter::loaded_outputs {model admittances} {
    set impedance [dict get $model impedance]
    set matrix {}
    foreach row {0 1 2 3} {
        set line {}
        foreach column {0 1 2 3} {
            set entry [cmul [lindex $impedance $row $column] [lindex $admittances $column]]
            if {$row == $column} {
                set entry [cadd $entry {1.0 0.0}]
            }
            lappend line $entry
        }
        lappend matrix $line
    }
    return [solve $matrix [dict get $model open]]
}

# S21 (2 VI / VS, dB), S11 against 2 zport (dB) and the I/Q errors of one response
proc gomid::filter::figures {network f} {
    set response [response $network $f]
    dict with response {}
    set zport [dict get $network zport]
    set zin [cdiv $vin $iin]
    set reference [list [expr {2.0 * $zport}] 0.0]
    set s11 [cdiv [csub $zin $reference] [cadd $zin $reference]]
    set relative [expr {([carg $vq] - [carg $vi]) * 180.0 / acos(-1)}]
    return [dict create \
        s21_db [expr {20.0 * log10(2.0 * [cabs $vi] / [cabs $vs])}] \
        s11_db [expr {20.0 * log10([cabs $s11])}] \
        phase_error [expr {abs([gomid::measure::wrap [expr {$relative - 90.0}]])}] \
        amplitude_error [expr {abs(20.0 * log10([cabs $vq] / [cabs $vi]))}] \
        zin $zin]
}

# Worst figures over a band: least S21, largest S11 and the worst I/Q errors
proc gomid::filter::band_figures {network low high} {
    variable study_points
    set worst [dict create s21_db Inf s11_db -Inf phase_error 0.0 amplitude_error 0.0]
    for {set index 0} {$index < $study_points} {incr index} {
        set f [expr {$low + ($high - $low) * double($index) / ($study_points - 1)}]
        set point [figures $network $f]
        dict set worst s21_db [expr {min([dict get $worst s21_db], [dict get $point s21_db])}]
        dict set worst s11_db [expr {max([dict get $worst s11_db], [dict get $point s11_db])}]
        dict set worst phase_error [expr {max([dict get $worst phase_error], [dict get $point phase_error])}]
        dict set worst amplitude_error [expr {max([dict get $worst amplitude_error], [dict get $point amplitude_error])}]
    }
    return $worst
}

# Equation (1) of the reference paper (section III-A) with a shunt impedance z across the outputs and a
# capacitance cn on each output: VI+/Vin = (1 - sRC)/(1 + sRC + 2R/z + sRCn), Vin = Vin+. With z = sL and
# cn = 0 it is the paper's Ls(1 - RCs)/(LCRs^2 + Ls + 2R).
proc gomid::filter::equation1 {r c z cn f} {
    set w [expr {2.0 * acos(-1) * $f}]
    set numerator [list 1.0 [expr {-$w * $r * $c}]]
    set shunt [cdiv [list [expr {2.0 * $r}] 0.0] $z]
    set denominator [cadd [list 1.0 [expr {$w * $r * ($c + $cn)}]] $shunt]
    return [cdiv $numerator $denominator]
}

# Series R of the spiral model at a temperature, as its tc1 scales it from 27 C
proc gomid::filter::spiral_r {spiral temperature} {
    return [expr {[dict get $spiral r_series] * (1.0 + $gomid::spiral::metal_tc * ($temperature - 27.0))}]
}

# Differential impedance of the spiral model between its ends, centre tap grounded, at f and a temperature
proc gomid::filter::spiral_impedance {spiral f {temperature 27.0}} {
    return [list [spiral_r $spiral $temperature] [expr {2.0 * acos(-1) * $f * [dict get $spiral inductance]}]]
}

# ngspice decks of rppd and cmim geometries at one corner section and temperature
proc gomid::filter::spread_deck {spec section temperature resistors capacitors frequency} {
    set lines [list "* RC spread: rppd and cmim at $section and $temperature C" \
        ".lib [gomid::spec::corner_lib $spec res] res_$section" \
        ".lib [gomid::spec::corner_lib $spec cap] cap_$section" \
        ".temp $temperature"]
    set control [list ".control" "op"]
    foreach resistor $resistors index [lsearch -all $resistors *] {
        lassign $resistor w l
        lappend lines "Vr$index r$index 0 dc 0.01" "XR$index r$index 0 0 rppd w=[format %.3f $w]u l=[format %.3f $l]u b=0"
        lappend control "let ohm$index = 0.01 / abs(i(vr$index))" "print ohm$index"
    }
    lappend control "ac lin 1 $frequency $frequency"
    foreach side $capacitors index [lsearch -all $capacitors *] {
        lappend lines "Vc$index c$index 0 dc 0 ac 1" "XC$index c$index 0 cap_cmim w=[format %.3f $side]u l=[format %.3f $side]u"
        lappend control "let farad$index = imag(-i(vc$index)) / (2 * pi * $frequency)" "print farad$index"
    }
    return [join [concat $lines $control {.endc .end}] \n]
}

# R and C of the geometries at typ, wcs and bcs and every temperature of the specification, from ngspice
proc gomid::filter::corner_values {spec resistors capacitors frequency} {
    set jobs {}
    set measures {}
    foreach index [lsearch -all $resistors *] {
        lappend measures ohm$index
    }
    foreach index [lsearch -all $capacitors *] {
        lappend measures farad$index
    }
    foreach section {typ wcs bcs} {
        foreach temperature [dict get $spec temperature] {
            lappend jobs [dict create name spread/${section}_$temperature measures $measures \
                deck [spread_deck $spec $section $temperature $resistors $capacitors $frequency]]
        }
    }
    set results [gomid::ngspice::run $jobs]
    set values {}
    foreach section {typ wcs bcs} {
        foreach temperature [dict get $spec temperature] {
            set measured [dict get $results spread/${section}_$temperature measures]
            set ohm {}
            foreach index [lsearch -all $resistors *] {
                lappend ohm [dict get $measured ohm$index]
            }
            set farad {}
            foreach index [lsearch -all $capacitors *] {
                lappend farad [dict get $measured farad$index]
            }
            dict set values $section $temperature [dict create ohm $ohm farad $farad]
        }
    }
    return $values
}

# Least and greatest RC against typ at the nominal temperature over every pairing of resistor and capacitor
# corner and every temperature, with the wiring's resistance in series with the rppd
proc gomid::filter::rc_range {spec values resistor capacitor wire} {
    set nominal [lindex [dict get $spec temperature] 1]
    set reference [expr {([lindex [dict get $values typ $nominal ohm] $resistor] + $wire)
        * [lindex [dict get $values typ $nominal farad] $capacitor]}]
    set low Inf
    set high -Inf
    foreach rsection {typ wcs bcs} {
        foreach csection {typ wcs bcs} {
            foreach temperature [dict get $spec temperature] {
                set product [expr {([lindex [dict get $values $rsection $temperature ohm] $resistor] + $wire)
                    * [lindex [dict get $values $csection $temperature farad] $capacitor] / $reference}]
                set low [expr {min($low, $product)}]
                set high [expr {max($high, $product)}]
            }
        }
    }
    return [list $low $high]
}

# Scale factors of R and C at a section and temperature against typ at the nominal temperature
proc gomid::filter::corner_scale {spec values section temperature resistor capacitor} {
    set nominal [lindex [dict get $spec temperature] 1]
    return [list \
        [expr {[lindex [dict get $values $section $temperature ohm] $resistor] / [lindex [dict get $values typ $nominal ohm] $resistor]}] \
        [expr {[lindex [dict get $values $section $temperature farad] $capacitor] / [lindex [dict get $values typ $nominal farad] $capacitor]}]]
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

# Parasitics of a trial layout: wiring capacitance per output node (F), series wiring R per device (ohm)
proc gomid::filter::no_parasitics {} {
    return [dict create node 0.0 input 0.0 wire [dict create r1 0.0 r2 0.0 c1 0.0 c2 0.0]]
}

# The filter for one stage resistance: R and C of both stages for the poles, and the spiral for the band centre
proc gomid::filter::design {spec ohm poles parasitics} {
    variable resistor_width
    set pi [expr {acos(-1)}]
    set sheet [lib_param [gomid::spec::corner_lib $spec res] res_typ rsh_rppd]
    set area [lib_param [gomid::spec::corner_lib $spec cap] cap_typ cap_carea]
    set wire [dict get $parasitics wire]

    # Place each pole with the rppd and its wiring in series
    set stages {}
    foreach stage {1 2} pole [list [dict get $poles f1] [dict get $poles f2]] {
        set length [resistor_length [expr {$ohm - [dict get $wire r$stage]}] $resistor_width $sheet]
        set rppd [resistor_value $resistor_width $length $sheet]
        set total [expr {$rppd + [dict get $wire r$stage]}]
        set side [capacitor_side [expr {1.0 / (2.0 * $pi * $total * $pole)}] $area]
        dict set stages stage$stage [dict create pole $pole \
            r [dict create w_um $resistor_width l_um $length ohm $rppd] \
            c [dict create w_um $side l_um $side farad [capacitor_value $side $area]]]
    }

    # Resonate the output node at the band centre, omega0 = sqrt(2/(L C)), with the spiral's own end C
    lassign [dict get $spec band] band_low band_high
    set centre [expr {sqrt(double($band_low) * $band_high)}]
    set omega [expr {2.0 * $pi * $centre}]
    set node [expr {[dict get $stages stage2 c farad] + [dict get $spec filter_load] + [dict get $parasitics node]}]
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
    dict set geometry target $target
    dict set geometry c_total $ctot
    dict set geometry c_end [expr {$ctot / 4.0}]
    dict set geometry c_tap [expr {$ctot / 2.0}]
    dict set geometry r_series [expr {[gomid::spiral::series_r $inductance $q $qfreq] / (1.0 + $gomid::spiral::metal_tc * ($qtemp - 27.0))}]
    dict set geometry resonance [expr {sqrt(2.0 / ($inductance * ($node + $ctot / 4.0))) / (2.0 * $pi)}]
    return [dict merge $stages [dict create centre $centre spiral $geometry]]
}

# The model network of a design at one corner: R and C scaled, the spiral's R at the temperature
proc gomid::filter::network_of {spec design parasitics scale temperature {spiral 1} {extra 0.0}} {
    lassign $scale rscale cscale
    set wire [dict get $parasitics wire]
    set network [dict create zport [dict get $spec port_impedance] wire $wire node [dict get $parasitics node] \
        input [dict get [dict merge {input 0.0} $parasitics] input] \
        r1 [expr {[dict get $design stage1 r ohm] * $rscale}] c1 [expr {[dict get $design stage1 c farad] * $cscale}] \
        r2 [expr {[dict get $design stage2 r ohm] * $rscale}] c2 [expr {[dict get $design stage2 c farad] * $cscale}]]
    set load [dict get $spec filter_load]
    dict set network loads [list [expr {$load + $extra}] $load $load $load]
    if {$spiral} {
        set coil [dict get $design spiral]
        dict set network spiral [dict create l [dict get $coil inductance] r [spiral_r $coil $temperature] c_end [dict get $coil c_end]]
    }
    return $network
}

# The corners of the figures: typical, slow (wcs, hottest) and fast (bcs, coldest)
proc gomid::filter::corners {spec} {
    lassign [dict get $spec temperature] cold nominal hot
    return [list tt typ $nominal slow wcs $hot fast bcs $cold]
}

# Model figures of a design at the three corners: worst over the band, and S21 at the band's middle
proc gomid::filter::predict {spec design parasitics values resistor capacitor} {
    lassign [dict get $spec band] low high
    set middle [expr {($low + $high) / 2.0}]
    set result {}
    foreach {corner section temperature} [corners $spec] {
        set scale [corner_scale $spec $values $section $temperature $resistor $capacitor]
        set network [network_of $spec $design $parasitics $scale $temperature]
        set figures [band_figures $network $low $high]
        dict set figures s21_middle_db [dict get [figures $network $middle] s21_db]
        dict set result $corner $figures
    }
    return $result
}

# Stage resistance study: S21, S11 and the I/Q error per fF of load imbalance for each candidate
proc gomid::filter::study {spec parasitics} {
    variable candidates
    variable resistor_width
    variable reference_side
    variable imbalance
    variable phase_row
    variable layout_allowance
    lassign [dict get $spec band] low high
    set middle [expr {($low + $high) / 2.0}]
    set sheet [lib_param [gomid::spec::corner_lib $spec res] res_typ rsh_rppd]
    set wire [dict get $parasitics wire r1]
    set resistors {}
    foreach ohm $candidates {
        lappend resistors [list $resistor_width [resistor_length [expr {$ohm - $wire}] $resistor_width $sheet]]
    }
    set values [corner_values $spec $resistors [list $reference_side] $middle]

    set rows {}
    foreach ohm $candidates index [lsearch -all $candidates *] {
        lassign [rc_range $spec $values $index 0 $wire] rc_low rc_high
        set poles [stagger [expr {$low * $rc_low}] [expr {$high * $rc_high}]]
        set design [design $spec $ohm $poles $parasitics]
        set predicted [predict $spec $design $parasitics $values $index 0]

        # Error per fF of extra load on I+ at tt
        lassign [corners $spec] - section temperature
        set scale [corner_scale $spec $values $section $temperature $index 0]
        set loaded [band_figures [network_of $spec $design $parasitics $scale $temperature 1 $imbalance] $low $high]
        set balanced [dict get $predicted tt phase_error]
        set sensitivity [expr {([dict get $loaded phase_error] - $balanced) / ($imbalance * 1e15)}]
        set floor [tcl::mathfunc::max {*}[lmap corner {tt slow fast} {dict get $predicted $corner phase_error}]]
        set unit [expr {$sensitivity > 0.0 ? ($phase_row - $layout_allowance - $floor) / $sensitivity : Inf}]
        lappend rows [dict create ohm $ohm rc [list $rc_low $rc_high] poles $poles floor $floor \
            sensitivity $sensitivity unit_ff $unit \
            s21_tt [dict get $predicted tt s21_middle_db] s21_slow [dict get $predicted slow s21_middle_db] \
            s21_fast [dict get $predicted fast s21_middle_db] s11_tt [dict get $predicted tt s11_db] \
            s11_worst [tcl::mathfunc::max {*}[lmap corner {tt slow fast} {dict get $predicted $corner s11_db}]]]
    }
    return $rows
}

# The least stage resistance whose S21 at the slow corner meets the gain budget, or the best when none does
proc gomid::filter::choose {rows} {
    variable gain_budget
    set ordered [lsort -real -index 0 [lmap row $rows {list [dict get $row ohm] $row}]]
    foreach pair $ordered {
        set row [lindex $pair 1]
        if {[dict get $row s21_slow] >= $gain_budget} {
            return [list [dict get $row ohm] [format "the least stage resistance with S21 of %.2f dB or more at the slow corner" $gain_budget]]
        }
    }
    set best [lindex [lsort -real -decreasing -index end [lmap row $rows {list [dict get $row ohm] [dict get $row s21_slow]}]] 0]
    return [list [lindex $best 0] [format "no stage resistance reaches %.2f dB at the slow corner, so the one with the most S21 (%.2f dB)" \
        $gain_budget [lindex $best 1]]]
}

# Size the filter: the stage resistance by the study, the poles over the kit's RC spread of the sized parts, the spiral
proc gomid::filter::size {spec {parasitics {}}} {
    variable resistor_width
    if {$parasitics eq ""} {
        set parasitics [no_parasitics]
    }
    lassign [dict get $spec band] band_low band_high
    set middle [expr {($band_low + $band_high) / 2.0}]
    set rows [study $spec $parasitics]
    lassign [choose $rows] ohm reason
    set row [lindex $rows [lsearch -exact [lmap row $rows {dict get $row ohm}] $ohm]]

    # Spread of the sized parts, then the poles and parts again over it
    set trial [design $spec $ohm [dict get $row poles] $parasitics]
    set resistors [lmap stage {stage1 stage2} {list [dict get $trial $stage r w_um] [dict get $trial $stage r l_um]}]
    set capacitors [lmap stage {stage1 stage2} {dict get $trial $stage c w_um}]
    set values [corner_values $spec $resistors $capacitors $middle]
    set wire [dict get $parasitics wire]
    lassign [rc_range $spec $values 0 0 [dict get $wire r1]] low1 high1
    lassign [rc_range $spec $values 1 1 [dict get $wire r2]] low2 high2
    set rc_low [expr {min($low1, $low2)}]
    set rc_high [expr {max($high1, $high2)}]
    set low [expr {$band_low * $rc_low}]
    set high [expr {$band_high * $rc_high}]
    set poles [stagger $low $high]
    set design [design $spec $ohm $poles $parasitics]
    lassign [dict get $spec spiral_q] q qfreq qtemp
    dict set design spiral metal_q [gomid::spiral::check_q $q $qfreq $qtemp [dict get $design spiral]]
    dict set design spiral stated_q [list $q $qfreq $qtemp]

    # Boost at the centre from the model, with and without the spirals
    set nominal [lindex [dict get $spec temperature] 1]
    set scale [corner_scale $spec $values typ $nominal 1 1]
    set centre [dict get $design centre]
    set boosted [response [network_of $spec $design $parasitics $scale $nominal 1] $centre]
    set plain [response [network_of $spec $design $parasitics $scale $nominal 0] $centre]
    set boost [expr {20.0 * log10([cabs [dict get $boosted vi]] / [cabs [dict get $plain vi]])}]

    return [dict create \
        band [list $band_low $band_high] \
        stretched [list $low $high] \
        spread [dict create low $rc_low high $rc_high values $values] \
        poles $poles \
        stage_resistance $ohm \
        choice $reason \
        study $rows \
        stage1 [dict get $design stage1] \
        stage2 [dict get $design stage2] \
        load [dict get $spec filter_load] \
        parasitics $parasitics \
        centre $centre \
        boost_db $boost \
        predicted [predict $spec $design $parasitics $values 1 1] \
        spiral [dict get $design spiral]]
}

# What the sizing chose, and why
proc gomid::filter::describe {sizing} {
    set lines {}
    lappend lines "stage resistance study (model at the band middle; S11 worst over the band; error per fF of I+ load at tt):"
    lappend lines [format "  %6s %9s %9s %9s %9s %9s %8s %9s %10s" ohm RC_low RC_high "S21 tt" "S21 slow" "S21 fast" "S11" "deg/fF" "unit fF"]
    foreach row [dict get $sizing study] {
        lassign [dict get $row rc] rc_low rc_high
        lappend lines [format "  %6.0f %9.3f %9.3f %9.2f %9.2f %9.2f %8.2f %9.3f %10.2f" [dict get $row ohm] $rc_low $rc_high \
            [dict get $row s21_tt] [dict get $row s21_slow] [dict get $row s21_fast] [dict get $row s11_worst] \
            [dict get $row sensitivity] [dict get $row unit_ff]]
    }
    lappend lines [format "stage resistance %.0f ohm: %s" [dict get $sizing stage_resistance] [dict get $sizing choice]]
    lassign [dict get $sizing band] low high
    lassign [dict get $sizing stretched] slow shigh
    set spread [dict get $sizing spread]
    lappend lines [format "band %.2f to %.2f GHz, stretched to %.2f to %.2f GHz by RC x%.3f to x%.3f (ngspice runs of the sized rppd and cmim at typ, wcs and bcs and every temperature)" \
        [expr {$low / 1e9}] [expr {$high / 1e9}] [expr {$slow / 1e9}] [expr {$shigh / 1e9}] \
        [dict get $spread low] [dict get $spread high]]
    lappend lines [format "poles %.3f and %.3f GHz staggered for the least worst quadrature error, %.2f deg ideal over the stretched band" \
        [expr {[dict get $sizing poles f1] / 1e9}] [expr {[dict get $sizing poles f2] / 1e9}] [dict get $sizing poles error]]
    set wire [dict get $sizing parasitics wire]
    foreach stage {stage1 stage2} number {1 2} {
        set r [dict get $sizing $stage r]
        set c [dict get $sizing $stage c]
        lappend lines [format "%s: rppd w %.3f um l %.3f um (%.2f ohm, %.2f with wiring), cmim %.3f x %.3f um (%.1f fF)" \
            $stage [dict get $r w_um] [dict get $r l_um] [dict get $r ohm] [expr {[dict get $r ohm] + [dict get $wire r$number]}] \
            [dict get $c w_um] [dict get $c l_um] [expr {[dict get $c farad] * 1e15}]]
    }
    set spiral [dict get $sizing spiral]
    lappend lines [format "spiral: target %.3f nH for a boost centred at %.2f GHz with %.0f fF of load and %.1f fF of extracted wiring per side (%.1f fF on each input)" \
        [expr {[dict get $spiral target] * 1e9}] [expr {[dict get $sizing centre] / 1e9}] [expr {[dict get $sizing load] * 1e15}] \
        [expr {[dict get $sizing parasitics node] * 1e15}] [expr {[dict get $sizing parasitics input] * 1e15}]]
    lappend lines [format "spiral: inductor3 w %g um s %g um d %.2f um (PCell floor %.2f) nr_r %d, outer %.1f um, %.3f nH, %.1f fF to substrate, %.2f ohm, resonance %.2f GHz" \
        [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [dict get $spiral min_d] [dict get $spiral nr_r] \
        [dict get $spiral outer] [expr {[dict get $spiral inductance] * 1e9}] [expr {[dict get $spiral c_total] * 1e15}] \
        [dict get $spiral r_series] [expr {[dict get $spiral resonance] / 1e9}]]
    lassign [dict get $spiral stated_q] q qfreq qtemp
    lappend lines [format "spiral: stated Q %g at %g GHz and %g C, metal-only Q %.1f there (TopMetal2 and its leads with skin effect, an upper bound)" \
        $q [expr {$qfreq / 1e9}] $qtemp [dict get $spiral metal_q]]
    lappend lines [format "boost of the spirals at the centre, model at tt: %.2f dB" [dict get $sizing boost_db]]
    foreach corner {tt slow fast} {
        set figures [dict get $sizing predicted $corner]
        lappend lines [format "model at %s: S21 %.2f dB at the band middle, S11 %.2f dB worst, I/Q %.2f deg and %.3f dB worst over the band" \
            $corner [dict get $figures s21_middle_db] [dict get $figures s11_db] [dict get $figures phase_error] [dict get $figures amplitude_error]]
    }
    return [join $lines \n]
}

# Extracted parasitics

# ngspice deck that prints the capacitance Im(Y)/w at driven nodes of the filter: the four outputs in their operating
# sequence (Q leads I by 90 deg) with the inputs returned through the port impedance, or the two inputs in
# opposition with the outputs held at AC ground
proc gomid::filter::node_deck {spec title netlist model frequency driven} {
    set zport [dict get $spec port_impedance]
    set lines [list "* $title" \
        ".lib [gomid::spec::corner_lib $spec res] res_typ" ".lib [gomid::spec::corner_lib $spec cap] cap_typ" \
        ".include $model" [string trimright $netlist \n] \
        "Xdut inp inn ip qp in qn bias bias 0 quad_filter" "Vbias bias 0 dc 0"]
    set control [list ".control" "ac lin 1 $frequency $frequency"]
    if {$driven eq "outputs"} {
        lappend lines "Rinp inp 0 $zport" "Rinn inn 0 $zport"
        set phases {ip 0 qp 90 in 180 qn 270}
    } else {
        lappend lines "Vip ip 0 dc 0 ac 0" "Vqp qp 0 dc 0 ac 0" "Vin in 0 dc 0 ac 0" "Vqn qn 0 dc 0 ac 0"
        set phases {inp 0 inn 180}
    }
    foreach {node phase} $phases {
        lappend lines "V$node $node 0 dc 0 ac 1 $phase"
        lappend control "let c$node = imag(-i(v$node) / v($node)) / (2 * pi * $frequency)" "print c$node"
    }
    return [join [concat $lines $control {.endc .end}] \n]
}

# Wiring capacitance per output and per input (F): the extracted netlist against the schematic one, at the band centre
proc gomid::filter::node_capacitance {spec sizing extracted model} {
    set frequency [dict get $sizing centre]
    set channel [open $extracted]
    set drawn [read $channel]
    close $channel
    set schematic [gomid::netlist::quad_filter $sizing schematic]
    set jobs {}
    foreach driven {outputs inputs} measures {{cip cqp cin cqn} {cinp cinn}} {
        foreach kind {schematic extracted} netlist [list $schematic $drawn] {
            lappend jobs [dict create name nodes/${driven}_$kind measures $measures \
                deck [node_deck $spec "node capacitance at the $driven, $kind" $netlist $model $frequency $driven]]
        }
    }
    set results [gomid::ngspice::run $jobs]
    set added {}
    foreach driven {outputs inputs} measures {{cip cqp cin cqn} {cinp cinn}} {
        foreach measure $measures {
            dict lappend added $driven [expr {[dict get $results nodes/${driven}_extracted measures $measure]
                - [dict get $results nodes/${driven}_schematic measures $measure]}]
        }
    }
    return $added
}

# The net of an extracted node: Magic's resistance run names a net's pieces NET_tK and NET_nK
proc gomid::filter::net_of {node} {
    if {[regexp {^(.+)_[tn][0-9]+$} $node -> net]} {
        return $net
    }
    return $node
}

# Series wiring R of each device kind (ohm): from each pin, the least resistance through the extracted wires to a
# pin of another device, summed over the pins and averaged over the four phases. Stage 1 parts touch
# inp or inn, stage 2 parts ip, qp, in or qn.
proc gomid::filter::wiring {extracted} {
    if {[catch {open $extracted} channel]} {
        return -code error -errorcode {GOMID SIZE extraction} "extracted netlist $extracted cannot be read: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set devices {}
    set edges {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt* { set ports [lrange $words 2 end] }
            x* {
                set nodes [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
                set model [lindex $nodes end]
                if {$model in {rppd cap_cmim}} {
                    lappend devices [list [lindex $words 0] $model [lrange $nodes 0 1]]
                }
            }
            r* {
                lassign $words name first second ohm
                if {[llength $words] < 4 || ![string is double -strict $ohm] || $ohm < 0.0} {
                    return -code error -errorcode {GOMID SIZE extraction} "extracted netlist $extracted: cannot read '$line'"
                }
                dict lappend edges $first [list $second $ohm]
                dict lappend edges $second [list $first $ohm]
            }
        }
    }
    if {[llength $devices] != 16 || [llength $ports] == 0} {
        return -code error -errorcode {GOMID SIZE extraction} \
            "extracted netlist $extracted holds [llength $devices] rppd and cmim devices and ports '$ports', not the filter's 16"
    }

    set totals [dict create r1 {} r2 {} c1 {} c2 {}]
    foreach device $devices {
        lassign $device name model pins
        set anchors {}
        foreach other $devices {
            if {[lindex $other 0] ne $name} {
                lappend anchors {*}[lindex $other 2]
            }
        }
        set nets [lmap pin $pins {net_of $pin}]
        set stage [expr {[llength [lsearch -all -regexp $nets {^(inp|inn)$}]] ? 1 : 2}]
        set kind [expr {$model eq "rppd" ? "r$stage" : "c$stage"}]
        set series 0.0
        foreach pin $pins {
            set series [expr {$series + [nearest $edges $pin $anchors]}]
        }
        dict lappend totals $kind $series
    }
    set result {}
    dict for {kind values} $totals {
        if {[llength $values] != 4} {
            return -code error -errorcode {GOMID SIZE extraction} \
                "extracted netlist $extracted: [llength $values] devices of kind $kind, not 4"
        }
        dict set result $kind [expr {[tcl::mathop::+ {*}$values] / 4.0}]
    }
    return $result
}

# Least resistance from a node to any anchor through the wires (Dijkstra); a node that is an anchor is 0 away
proc gomid::filter::nearest {edges start anchors} {
    set distance [dict create $start 0.0]
    set open [list $start]
    set done {}
    while {[llength $open]} {
        set best [lindex $open 0]
        foreach node $open {
            if {[dict get $distance $node] < [dict get $distance $best]} {
                set best $node
            }
        }
        if {$best in $anchors} {
            return [dict get $distance $best]
        }
        set open [lsearch -all -inline -not -exact $open $best]
        dict set done $best 1
        if {![dict exists $edges $best]} {
            continue
        }
        foreach edge [dict get $edges $best] {
            lassign $edge next ohm
            if {[dict exists $done $next]} {
                continue
            }
            set through [expr {[dict get $distance $best] + $ohm}]
            if {![dict exists $distance $next] || $through < [dict get $distance $next]} {
                dict set distance $next $through
                if {$next ni $open} {
                    lappend open $next
                }
            }
        }
    }
    return -code error -errorcode {GOMID SIZE extraction} "extracted node $start reaches no other device through its wires"
}

# Contact resistance of one rppd head that the kit's model holds (ohm), read from its rqrc; the extraction
# instantiates rppd with postsim=1, which leaves it to the extracted contacts
proc gomid::filter::contact_share {spec w} {
    set path [file join [gomid::spec::model_directory $spec] resistors_mod.lib]
    if {[catch {open $path} channel]} {
        return -code error -errorcode {GOMID SIZE library} "the kit's resistor models $path cannot be read"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\.subckt\s+rppd\s(.*?)\.ends} $text -> body]
            || ![regexp -nocase {\+\s*rqrc\s*=\s*([-+.0-9eE]+)} $body -> rqrc]} {
        return -code error -errorcode {GOMID SIZE library} "no rqrc in the rppd model of $path"
    }
    return [expr {$rqrc / ($w * 1e-6)}]
}

# Parasitics of a trial extraction: wiring capacitance per output, mean of the four, and series wiring R in the
# sizing's terms, where each rppd keeps its whole head
proc gomid::filter::parasitics {spec sizing extracted model} {
    set added [node_capacitance $spec $sizing $extracted $model]
    set node [expr {[tcl::mathop::+ {*}[dict get $added outputs]] / 4.0}]
    set input [expr {[tcl::mathop::+ {*}[dict get $added inputs]] / 2.0}]
    set wire [wiring $extracted]
    foreach stage {1 2} {
        set heads [expr {2.0 * [contact_share $spec [dict get $sizing stage$stage r w_um]]}]
        dict set wire r$stage [expr {max(0.0, [dict get $wire r$stage] - $heads)}]
    }
    return [dict create node $node input $input outputs [dict get $added outputs] wire $wire]
}
