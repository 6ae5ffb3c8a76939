# Spiral geometry and model

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# By hand, Mohan's octagon: w 2, s 2.1, d 15.48, one turn; outer 19.48, mean 17.48, fill 4/34.96,
# L = mu0 x 17.48 um x 1.07/2 x (ln(2.29/0.11442) + 0.19 x 0.11442^2) = 35.24 pH
test spiral-mohan-1 {current-sheet expression against a hand value} -body {
    format %.2f [expr {[gomid::spiral::inductance 2.0 2.1 15.48 1] * 1e12}]
} -result {35.24}

# The PCells' own estimates for their default drawings: inductor2 33.303 pH, inductor3 221.5 pH
test spiral-pcell-1 {inductor2 default against the PCell's estimate, within 10 %} -body {
    set ratio [expr {[gomid::spiral::inductance 2.0 2.1 15.48 1] / 33.303e-12}]
    list [format %.3f $ratio] [expr {abs($ratio - 1.0) < 0.1}]
} -result {1.058 1}

test spiral-pcell-2 {inductor3 default against the PCell's estimate, within 10 %} -body {
    set d [gomid::spiral::min_diameter 2.0 2.1 2]
    set ratio [expr {[gomid::spiral::inductance 2.0 2.1 $d 2] / 221.5e-12}]
    list [format %.3f $ratio] [expr {abs($ratio - 1.0) < 0.1}]
} -result {0.966 1}

# A first look saw the deck read d = 25.866 um where 25.35 um was asked: the PCell draws its floor of 25.84 um
# instead, and the deck reads about 0.03 um more because it measures the space between turns a little under s
test spiral-floor-1 {the PCell's floor for two turns of w 2 and s 2.1} -body {
    format %.3f [gomid::spiral::min_diameter 2.0 2.1 2]
} -result {25.840}

test spiral-floor-2 {the PCell's floor for four turns of w 6 and s 2.1, as its drawing gave} -body {
    format %.3f [gomid::spiral::min_diameter 6.0 2.1 4]
} -result {97.820}

test spiral-r-1 {series R from Q by hand: 2 pi 10 GHz x 1 nH / 10} -body {
    format %.4f [gomid::spiral::series_r 1e-9 10.0 10e9]
} -result {6.2832}

test spiral-solve-1 {the geometry meets its target within 1 %} -body {
    set geometry [gomid::spiral::solve_geometry 1.6e-9]
    expr {abs([dict get $geometry inductance] / 1.6e-9 - 1.0) < 0.01}
} -result 1

test spiral-solve-2 {an inductance below every legal drawing fails} -body {
    gomid::spiral::solve_geometry 1e-12
} -returnCodes error -match glob -result {no inductor3 drawing*}

# Metal-only series R and Q of the default drawing, w 4, s 2.1, d 156.46, two turns, by hand:
#   TopMetal2 turns: centre line 8 tan(22.5 deg) x (160.46 + 172.66) = 1103.86 um, less one crossing span of
#   2 x 4.765 + 4 = 13.53 um plus its 45 degree jog of 0.4142 x 6.1 = 2.53 um, so 1092.86 um x 11 mohm / 4 um = 3.0054 ohm
#   TopMetal1 leads 2 x (30 + 1.5 x 4 + 2.1) = 76.2 um and underpass 13.53 + 2.53 = 16.06 um: 92.26 um x 18 mohm / 4 um = 0.4152 ohm
#   TopVia2: four arrays of 2 x 2 vias of 1.1 ohm = 1.1 ohm
proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

test spiral-metal-1 {DC resistance of the default drawing at 27 C against the hand values} -body {
    set parts [gomid::spiral::metal_parts 4 2.1 156.46 2 0 27]
    puts "    DC at 27 C: turns [format %.4f [dict get $parts turns]] ohm, leads and underpass\
        [format %.4f [expr {[dict get $parts leads] + [dict get $parts underpasses]}]] ohm, vias [dict get $parts vias] ohm"
    list [near [dict get $parts turns] [expr {1092.86 * 0.011 / 4.0}] 1e-4] \
        [near [expr {[dict get $parts leads] + [dict get $parts underpasses]}] [expr {92.26 * 0.018 / 4.0}] 1e-3] \
        [near [dict get $parts vias] 1.1 1e-9] \
        [near [gomid::spiral::metal_r 4 2.1 156.46 2 0 27] 4.5205 1e-3]
} -result {1 1 1 1}

# By hand: rho = 11 mohm x 3 um = 3.3e-8 ohm m, delta = sqrt(rho / (pi 10 GHz mu0)) = 0.9143 um,
# area 12 - (4 - 1.8286)(3 - 1.8286) = 9.4563 um2, so 12 / 9.4563 = 1.2690
test spiral-skin-1 {skin factor of a 4 x 3 um TopMetal2 strip at 10 GHz against the hand value} -body {
    format %.4f [gomid::spiral::skin_factor 4.0 3.0 3.3e-8 10e9]
} -result 1.2690

test spiral-skin-2 {no skin effect where the skin is deeper than half the thickness, 1 GHz gives 2.89 um} -body {
    list [gomid::spiral::skin_factor 4.0 3.0 3.3e-8 1e9] [gomid::spiral::skin_factor 4.0 3.0 3.3e-8 0]
} -result {1.0 1.0}

test spiral-metal-2 {the metal's R rises by the kit's 3800 ppm/K from 27 to 125 C} -body {
    set cold [dict get [gomid::spiral::metal_parts 4 2.1 156.46 2 0 27] turns]
    set hot [dict get [gomid::spiral::metal_parts 4 2.1 156.46 2 0 125] turns]
    format %.4f [expr {$hot / $cold}]
} -result 1.3724

# By hand at 10 GHz: 3.0054 x 1.2690 + 0.4152 x 1.0241 + 1.1 = 5.339 ohm, and 2 pi 10 GHz x 1.6269 nH = 102.22 ohm
test spiral-q-1 {metal-only Q of the default drawing at 10 GHz and 27 C against the hand value} -body {
    set r [gomid::spiral::metal_r 4 2.1 156.46 2 10e9 27]
    set q [gomid::spiral::metal_q 4 2.1 156.46 2 10e9 27]
    puts "    default drawing at 10 GHz and 27 C: metal-only R [format %.3f $r] ohm, Q [format %.2f $q] (stated Q 10)"
    list [near $r 5.339 1e-3] [near $q [expr {102.22 / 5.339}] 2e-3]
} -result {1 1}

test spiral-q-2 {a stated Q just above the metal-only Q is refused and the key named} -body {
    set geometry {w 4 s 2.1 d 156.46 nr_r 2 outer 176.66}
    set metal [gomid::spiral::metal_q 4 2.1 156.46 2 10e9 27]
    set stated [format %.4f [expr {$metal * 1.001}]]
    catch {gomid::spiral::check_q $stated 10e9 27 $geometry} message options
    list [dict get $options -errorcode] [string match "spec key 'spiral_q': *$stated* is above [format %.2f $metal],*" $message]
} -result {{GOMID SPEC spiral_q} 1}

test spiral-q-3 {a stated Q just below the metal-only Q is taken, and check_q returns the metal-only Q} -body {
    set metal [gomid::spiral::metal_q 4 2.1 156.46 2 10e9 27]
    set returned [gomid::spiral::check_q [expr {$metal * 0.999}] 10e9 27 {w 4 s 2.1 d 156.46 nr_r 2}]
    expr {$returned == $metal}
} -result 1

test spiral-q-4 {the default spec's Q of 10 is taken for the default drawing, also at 125 C} -body {
    list [expr {[gomid::spiral::check_q 10 10e9 27 {w 4 s 2.1 d 156.46 nr_r 2}] > 10}] \
        [expr {[gomid::spiral::check_q 10 10e9 125 {w 4 s 2.1 d 156.46 nr_r 2}] > 10}]
} -result {1 1}

# The kit's PCell drawn by KLayout: TopMetal2 area / w less the centre tap's 31 um stub against the turns, TopMetal1
# area / w against the leads and underpasses with their ends past the via centres (1 + w/2 and w/2), and the cuts
test spiral-drawing-1 {the lengths and via arrays of metal_parts against the kit's drawing of two and four turns} -body {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    set folder [file normalize [file join [gomid::ngspice::root] .. tests spiral drawing]]
    file mkdir [file join $folder tmp]
    set found {}
    foreach {w s d turns} {4 2.1 156.46 2 6 2.1 120.0 4} {
        # The kit's PyCell library writes its preprocessed sources to the temporary folder, so the run gets its own
        set saved [array get ::env]
        try {
            set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
            set ::env(TMPDIR) [file join $folder tmp]
            set output [exec klayout -zz -r [file join $root tests cases spiral coil_metal.py] \
                -rd w=$w -rd s=$s -rd d=$d -rd turns=$turns 2>@1]
        } finally {
            foreach name {KLAYOUT_PATH TMPDIR} {
                if {[dict exists $saved $name]} {
                    set ::env($name) [dict get $saved $name]
                } else {
                    unset -nocomplain ::env($name)
                }
            }
        }
        set metal {}
        foreach line [split $output \n] {
            if {[regexp {^(TopMetal2|TopMetal1|TopVia2) (\S+) (\d+)$} $line -> layer area count]} {
                dict set metal $layer [list $area $count]
            }
        }
        if {[dict size $metal] != 3} {
            error "klayout printed no areas for inductor3 w $w s $s d $d nr_r $turns: $output"
        }
        set parts [gomid::spiral::metal_parts $w $s $d $turns 0 27]
        set lengths [dict get $parts lengths]
        set top2 [expr {[lindex [dict get $metal TopMetal2] 0] / $w - 31.0}]
        set top1 [expr {[lindex [dict get $metal TopMetal1] 0] / $w}]
        set drawn1 [expr {2.0 * ([dict get $lengths lead] + 1.0 + $w / 2.0) + ($turns - 1) * ([dict get $lengths underpass] + $w)}]
        puts "    inductor3 w $w nr_r $turns: TopMetal2 [format %.1f $top2] um drawn, [format %.1f [dict get $lengths turns]] um\
            modelled; TopMetal1 [format %.1f $top1] um drawn, [format %.1f $drawn1] um modelled"
        lappend found [near $top2 [dict get $lengths turns] 0.01] [near $top1 $drawn1 0.02] \
            [expr {[lindex [dict get $metal TopVia2] 1] == 2 * $turns * [dict get $parts vias_per_array]}]
    }
    set found
} -result {1 1 1 1 1 1}

# Garbled inputs
test spiral-input-1 {a width of 0 is refused} -body {
    gomid::spiral::metal_r 0 2.1 156.46 2 10e9 27
} -returnCodes error -result {spiral: w '0' is not a size in um above zero}

test spiral-input-2 {a negative frequency is refused} -body {
    catch {gomid::spiral::metal_q 4 2.1 156.46 2 -10e9 27} message options
    list [dict get $options -errorcode] $message
} -result {{GOMID SPIRAL input} {spiral: Q needs a frequency in Hz above zero, not '-10e9'}}

test spiral-input-3 {a negative frequency is refused for R as well} -body {
    gomid::spiral::metal_r 4 2.1 156.46 2 -1 27
} -returnCodes error -result {spiral: frequency '-1' is not a frequency in Hz of zero or more}

test spiral-input-4 {odd turns, a text width and a temperature just past 150 C are refused} -body {
    lmap call {
        {gomid::spiral::metal_r 4 2.1 156.46 3 10e9 27}
        {gomid::spiral::metal_r four 2.1 156.46 2 10e9 27}
        {gomid::spiral::metal_r 4 2.1 156.46 2 10e9 150.1}
        {gomid::spiral::metal_r 4 2.1 156.46 2 10e9 -55.1}
    } {expr {[catch $call message options] ? [lindex [dict get $options -errorcode] 1] : "taken"}}
} -result {SPIRAL SPIRAL SPIRAL SPIRAL}

test spiral-input-5 {the limits themselves are taken} -body {
    expr {[gomid::spiral::metal_r 4 2.1 156.46 2 10e9 150] > [gomid::spiral::metal_r 4 2.1 156.46 2 10e9 -55]}
} -result 1

test spiral-input-6 {a stated Q that is no number and a geometry without nr_r are refused} -body {
    list [catch {gomid::spiral::check_q ten 10e9 27 {w 4 s 2.1 d 156.46 nr_r 2}} message] $message \
        [catch {gomid::spiral::check_q 10 10e9 27 {w 4 s 2.1 d 156.46}} message] $message
} -result {1 {spec key 'spiral_q': Q 'ten' is not a number above zero} 1 {spiral: geometry 'w 4 s 2.1 d 156.46' has no nr_r}}

# The model in ngspice: L and R from the impedance between a and b with the tap open, C with the ends shorted
proc model_runs {spec geometry temps} {
    set folder [file join [gomid::ngspice::root] .. tests spiral]
    file mkdir $folder
    set model [file join $folder spiral.inc]
    lassign [dict get $spec spiral_q] q frequency qtemp
    gomid::spiral::write_model $model $q $frequency $qtemp test
    set jobs {}
    foreach temp $temps {
        set deck [join [list "* spiral model at $temp C" \
            ".include $model" \
            ".temp $temp" \
            "XL a c 0 0 inductor3 w=[dict get $geometry w]u s=[dict get $geometry s]u d=[dict get $geometry d]u nr_r=[dict get $geometry nr_r] cpar=0" \
            "XC p p p 0 inductor3 w=[dict get $geometry w]u s=[dict get $geometry s]u d=[dict get $geometry d]u nr_r=[dict get $geometry nr_r]" \
            "Ia 0 a dc 0 ac 1" \
            "Ip 0 p dc 0 ac 1" \
            ".control" \
            "ac lin 1 10e9 10e9" \
            "let z = v(a)" \
            "let henry = imag(z) / (2 * 3.14159265358979 * 10e9)" \
            "let ohm = real(z)" \
            "let farad = -1 / (imag(v(p)) * 2 * 3.14159265358979 * 10e9)" \
            "print henry ohm farad" \
            ".endc" \
            ".end"] \n]
        lappend jobs [dict create name spiral_model_$temp deck $deck measures {henry ohm farad}]
    }
    return [gomid::ngspice::run $jobs]
}

test spiral-model-1 {the model's L and C in ngspice equal the Tcl expressions} -constraints ngspice -body {
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set geometry [dict create w 4.0 s 2.1 d 85.17 nr_r 3]
    set results [model_runs $spec $geometry 27]
    set measured [dict get $results spiral_model_27 measures]
    set henry [gomid::spiral::inductance 4.0 2.1 85.17 3]
    set farad [gomid::spiral::capacitance 4.0 2.1 85.17 3]
    list [expr {abs([dict get $measured henry] / $henry - 1.0) < 0.01}] \
        [expr {abs([dict get $measured farad] / $farad - 1.0) < 0.01}]
} -result {1 1}

test spiral-model-2 {Q is the stated 10 at 27 C and the metal's R rises by TopMetal2's 3800 ppm/K} -constraints ngspice -body {
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set geometry [dict create w 4.0 s 2.1 d 85.17 nr_r 3]
    set results [model_runs $spec $geometry {-40 27 125}]
    set henry [dict get $results spiral_model_27 measures henry]
    set q27 [expr {2.0 * acos(-1) * 10e9 * $henry / [dict get $results spiral_model_27 measures ohm]}]
    set cold [expr {[dict get $results spiral_model_-40 measures ohm] / [dict get $results spiral_model_27 measures ohm]}]
    set hot [expr {[dict get $results spiral_model_125 measures ohm] / [dict get $results spiral_model_27 measures ohm]}]
    list [format %.2f $q27] [format %.4f $cold] [format %.4f $hot]
} -result {10.00 0.7454 1.3724}

cleanupTests
