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

# The model in ngspice: L and R from the impedance between a and b with the tap open, C with the ends shorted
proc model_runs {spec geometry temps} {
    set folder [file join [gomid::ngspice::root] .. tests spiral]
    file mkdir $folder
    set model [file join $folder spiral.lib]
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

test spiral-model-2 {Q is the stated 10 at 27 C and the metal's R rises 0.35 %/K} -constraints ngspice -body {
    set spec [gomid::spec::read [file join $root specs xband.tcl]]
    set geometry [dict create w 4.0 s 2.1 d 85.17 nr_r 3]
    set results [model_runs $spec $geometry {-40 27 125}]
    set henry [dict get $results spiral_model_27 measures henry]
    set q27 [expr {2.0 * acos(-1) * 10e9 * $henry / [dict get $results spiral_model_27 measures ohm]}]
    set cold [expr {[dict get $results spiral_model_-40 measures ohm] / [dict get $results spiral_model_27 measures ohm]}]
    set hot [expr {[dict get $results spiral_model_125 measures ohm] / [dict get $results spiral_model_27 measures ohm]}]
    list [format %.2f $q27] [format %.4f $cold] [format %.4f $hot]
} -result {10.00 0.7655 1.3430}

cleanupTests
