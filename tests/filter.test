# Filter sizing

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set spec [gomid::spec::read [file join $root specs xband.tcl]]

# By hand: rppd 234/260 and 286/260, cmim 0.9 and 1.1, rppd drift 1 + 170e-6 dT + 0.4e-6 dT^2 at -40 and 125 C
test filter-stretch-1 {RC spread over corners and temperature} -body {
    set spread [gomid::filter::stretch $spec]
    format "%.5f %.5f" [dict get $spread low] [dict get $spread high]
} -result {0.80223 1.23481}

test filter-error-1 {equal poles at the test frequency give exact quadrature} -body {
    format %.6f [gomid::filter::quadrature_error 10e9 10e9 10e9]
} -result {0.000000}

# By hand: with the second pole far away, one stage alone, 2 atan(f/f1) - 90 = 100 - 90 at f = f1 tan(50 deg)
test filter-error-2 {one stage off its pole} -body {
    set f [expr {10e9 * tan(50.0 * acos(-1) / 180.0)}]
    format %.4f [gomid::filter::quadrature_error $f 10e9 1e30]
} -result {10.0000}

test filter-error-3 {one stage below its pole errs the other way by the same amount} -body {
    set f [expr {10e9 * tan(40.0 * acos(-1) / 180.0)}]
    format %.4f [gomid::filter::quadrature_error $f 10e9 1e30]
} -result {10.0000}

# The plan's figure: 2.44 deg with poles near 7.25 and 13 GHz over the stretched band of 6.4 to 14.8 GHz
test filter-stagger-1 {staggered poles over the stretched band} -body {
    set poles [gomid::filter::stagger 6.4178e9 14.8177e9]
    format "%.2f %.2f %.2f" [dict get $poles error] [expr {[dict get $poles f1] / 1e9}] [expr {[dict get $poles f2] / 1e9}]
} -result {2.44 7.27 13.08}

# Equal stages at the band centre reach 4.9 deg; both at the low pole, as the equal_stages fault leaves them, 13.3 deg
test filter-stagger-2 {equal stages are worse than staggered ones} -body {
    set centre [expr {sqrt(6.4178e9 * 14.8177e9)}]
    list [format %.1f [gomid::filter::worst_error 6.4178e9 14.8177e9 $centre $centre]] \
        [format %.1f [gomid::filter::worst_error 6.4178e9 14.8177e9 7.27e9 7.27e9]]
} -result {4.9 13.3}

test filter-size-1 {the sizing is deterministic} -body {
    string equal [gomid::filter::size $spec] [gomid::filter::size $spec]
} -result 1

test filter-size-2 {resistors meet the stage resistance and capacitors their poles} -body {
    set sizing [gomid::filter::size $spec]
    set errors {}
    foreach stage {stage1 stage2} {
        set ohm [dict get $sizing $stage r ohm]
        set farad [dict get $sizing $stage c farad]
        set pole [dict get $sizing $stage pole]
        lappend errors [expr {abs($ohm / 70.0 - 1.0) < 0.01}]
        lappend errors [expr {abs(1.0 / (2.0 * acos(-1) * $ohm * $farad) / $pole - 1.0) < 0.01}]
    }
    set errors
} -result {1 1 1 1}

test filter-size-3 {the low pole comes first} -body {
    set sizing [gomid::filter::size $spec]
    expr {[dict get $sizing stage1 pole] < [dict get $sizing stage2 pole]}
} -result 1

test filter-size-4 {the spiral resonates the output node at the band centre} -body {
    set sizing [gomid::filter::size $spec]
    format %.2f [expr {[dict get $sizing spiral resonance] / [dict get $sizing centre]}]
} -result {1.00}

test filter-size-5 {the spiral is never drawn below the PCell's own floor} -body {
    set spiral [dict get [gomid::filter::size $spec] spiral]
    expr {[dict get $spiral d] >= [dict get $spiral min_d]}
} -result 1

test filter-resistor-1 {rppd length and value are inverse, heads included} -body {
    set length [gomid::filter::resistor_length 70.0 4.0 260.0]
    format "%.3f %.2f" $length [gomid::filter::resistor_value 4.0 $length 260.0]
} -result {0.810 70.07}

# By hand: 10 um square, 1.5 fF/um2 x 100 + 0.04 fF/um x 40 = 151.6 fF, as an ngspice run of the kit's cmim gave
test filter-capacitor-1 {cmim value by hand} -body {
    format %.2f [expr {[gomid::filter::capacitor_value 10.0 1.5e-15] * 1e15}]
} -result {151.60}

test filter-capacitor-2 {a capacitor under the kit's smallest fails} -body {
    gomid::filter::capacitor_side 1e-15 1.5e-15
} -returnCodes error -match glob -result {*under the kit's smallest}

test filter-resistor-2 {a resistor under the kit's shortest fails} -body {
    gomid::filter::resistor_length 20.0 4.0 260.0
} -returnCodes error -match glob -result {*shorter than the kit's 0.5 um}

test filter-library-1 {a corner library without the parameter fails} -body {
    gomid::filter::lib_param [file join $root tests cases filter corner_missing.lib] res_typ rsh_rppd
} -returnCodes error -match glob -result {no rsh_rppd in section res_typ*}

test filter-library-2 {a missing corner library fails} -body {
    gomid::filter::lib_param [file join $root tests cases filter no_such.lib] res_typ rsh_rppd
} -returnCodes error -match glob -result {*is not readable}

test filter-describe-1 {the sizing says what it chose and why} -body {
    set text [gomid::filter::describe [gomid::filter::size $spec]]
    list [regexp {stretched to 6.42 to 14.82 GHz} $text] [regexp {poles 7.27\d and 13.08\d GHz} $text] [regexp {inductor3} $text]
} -result {1 1 1}

cleanupTests
