# Capacitor banks

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set saved_root $gomid::ngspice::buildRoot
gomid::ngspice::root [file join $root build tests banks]
set spec [gomid::spec::read [file join $root specs xband.tcl]]
set cases [file join $root tests cases banks]
set pi [expr {acos(-1)}]

# A study point of per-side C_I and C_Q (fF) a code, its step and smallest unit (fF)
proc point {ci cq step unit} {
    return [dict create ci [lmap c $ci {expr {$c * 1e-15}}] cq [lmap c $cq {expr {$c * 1e-15}}] \
        step [expr {$step * 1e-15}] unit [expr {$unit * 1e-15}]]
}

# A row of frequency and gates, each the current and voltage of a capacitor (F) per side at 0.5 V
proc row {f args} {
    set row [list $f]
    foreach farad $args {
        lappend row 0.0 [expr {2.0 * acos(-1) * $f * $farad * 0.5}] 0.5 0.0
    }
    return $row
}

# The sizing of the default specification, as the size step wrote it
proc design_of {root} {
    set sizing [interp create -safe]
    set channel [open [file join $root build xband design sizing.tcl]]
    interp eval $sizing [read $channel]
    close $channel
    set design [interp eval $sizing {set sizing}]
    interp delete $sizing
    return $design
}

# The built modulator and bank in one file, for the tool's own decks
proc cellfile {root} {
    set folder [file join $root build tests banks]
    file mkdir $folder
    set text ""
    foreach cell {vector_modulator cap_bank} {
        set channel [open [file join $root build xband cells $cell.spice]]
        append text [read $channel]
        close $channel
    }
    set path [file join $folder cells.spice]
    gomid::netlist::write_file $path $text
    return $path
}

# The control table of the sizing with the bank units of a table file
proc banked {design table} {
    return [lmap state [dict get $design modulator control] entry $table {
        dict merge $state [dict create bank_i [lindex $entry 0] bank_q [lindex $entry 1]]
    }]
}

# Unit, cell and capacitance

test banks-unit-1 {the unit's width comes from the table's on and off capacitance at tt and 27 C} -body {
    set table [gomid::gmid::read [file join $root build xband gmid tt.tsv]]
    set unit [gomid::banks::unit_device $table 0.7 6e-15]
    set on [dict get [gomid::gmid::point $table tt 27 0.5e-6 0 0 0.7 1e-6] cgg]
    set off [dict get [gomid::gmid::point $table tt 27 0.5e-6 0.6 0 0 1e-6] cgg]
    set hand [expr {ceil(6e-15 / ($on - $off) / 0.01) * 0.01}]
    list [expr {abs([dict get $unit w] - $hand) < 1e-9}] [dict get $unit l] [expr {[dict get $unit estimate] >= 6e-15}]
} -result {1 0.5 1}

test banks-unit-2 {a target that is not a positive capacitance fails} -body {
    set table [gomid::gmid::read [file join $root build xband gmid tt.tsv]]
    list [catch {gomid::banks::unit_device $table 0.7 0} one] [catch {gomid::banks::unit_device $table 0.7 abc} two] $one
} -result {1 1 {bank unit: target '0' is not a positive capacitance}}

test banks-netlist-1 {bit k holds 2^k units a side, gate on the input, source and drain on its line} -body {
    set text [gomid::banks::netlist [dict create unit {w 1.5 l 0.5 ng 1}] test]
    set units [regexp -all -line {^XU} $text]
    set bit3 [regexp -all -line {^XUP3_\d+ bb3 p bb3 vss sg13_lv_nmos w=1.5u l=0.5u ng=1$} $text]
    list $units $bit3 [regexp -line {^\.subckt cap_bank p n bb0 bb1 bb2 bb3 vss$} $text]
} -result {30 8 1}

test banks-capacitance-1 {Im(Y)/omega of 100 fF at 10 GHz} -body {
    format %.3f [expr {1e15 * [gomid::banks::capacitance [list 0.0 [expr {2 * $pi * 10e9 * 100e-15}]] 10e9]}]
} -result 100.000

test banks-capacitance-2 {a garbled admittance or frequency fails} -body {
    list [catch {gomid::banks::capacitance {1 x} 10e9}] [catch {gomid::banks::capacitance {0 1} 0}] [catch {gomid::banks::capacitance {} 10e9}]
} -result {1 1 1}

# Balance and table

test banks-balance-1 {the lighter side takes the units, in both orders, up to fifteen} -body {
    list [gomid::banks::balance 100e-15 121e-15 7e-15] [gomid::banks::balance 121e-15 100e-15 7e-15] \
        [gomid::banks::balance 0 500e-15 7e-15] [gomid::banks::balance 100e-15 100e-15 7e-15]
} -result {{3 0} {0 3} {15 0} {0 0}}

test banks-choose-1 {one table over two points takes the units that bound both, the lighter side either way} -body {
    # code 0: Q lighter by 20 and 22 fF; code 1: I lighter by 14 and 13 fF; steps of 7 fF
    set chosen [gomid::banks::choose [list [point {120 100} {100 114} 7 7] [point {122 100} {100 113} 7 7]]]
    list [dict get $chosen table] [format %.3f [dict get $chosen worst]]
} -result {{{0 3} {2 0}} 0.143}

test banks-choose-2 {the worst point decides, whichever comes first} -body {
    set a [point {100} {130} 10 10]
    set b [point {100} {112} 10 10]
    list [dict get [gomid::banks::choose [list $a $b]] table] [dict get [gomid::banks::choose [list $b $a]] table]
} -result {{{2 0}} {{2 0}}}

test banks-choose-3 {a point without a step, or with codes missing, fails} -body {
    list [catch {gomid::banks::choose [list [dict create ci {1e-15} cq {1e-15} unit 1e-15]]}] \
        [catch {gomid::banks::choose [list [point {1 2} {1 2} 1 1] [point {1} {1} 1 1]]}] \
        [catch {gomid::banks::choose {}}]
} -result {1 1 1}

test banks-residue-1 {the largest difference in units and where it lies, in both orders} -body {
    set a [point {100 100} {105 100} 5 5]
    set b [point {100 100} {100 108} 5 4]
    set first [gomid::banks::residue [list $a $b]]
    set second [gomid::banks::residue [list $b $a]]
    list [format %.3f [dict get $first worst]] [dict get $first point] [dict get $first code] [dict get $second point]
} -result {2.000 1 1 0}

test banks-check-1 {a code 1 % of a unit past the limit fails, 1 % inside passes} -body {
    set past [gomid::banks::check [list [point {100 100} {101.01 100} 1 1]]]
    set inside [gomid::banks::check [list [point {100 100} {100.99 100} 1 1]]]
    list [llength $past] [lindex $past 0 1] [llength $inside]
} -result {1 0 0}

test banks-shifted-1 {the layout's shift moves C_I of each state, and the step and unit scale; a short list fails} -body {
    set moved [lindex [gomid::banks::shifted [list [point {100 100} {100 110} 7 7]] {5e-15 -5e-15} 0.5 2.0] 0]
    list [lmap c [dict get $moved ci] {format %.1f [expr {$c * 1e15}]}] [format %.2f [expr {[dict get $moved step] * 1e15}]] \
        [format %.2f [expr {[dict get $moved unit] * 1e15}]] [catch {gomid::banks::shifted [list [point {100 100} {100 110} 7 7]] {5e-15}}]
} -result {{105.0 95.0} 3.50 14.00 1}

test banks-applied-1 {a table's units add each point's step to their side} -body {
    set applied [lindex [gomid::banks::applied [list [point {100 100} {100 110} 7 7]] {{2 0} {0 3}}] 0]
    list [lmap c [dict get $applied ci] {format %.1f [expr {$c * 1e15}]}] [lmap c [dict get $applied cq] {format %.1f [expr {$c * 1e15}]}]
} -result {{114.0 100.0} {100.0 131.0}}

# Table file

test banks-table-1 {the written table reads back} -body {
    set path [file join $root build tests banks table.txt]
    file mkdir [file dirname $path]
    gomid::netlist::write_file $path [gomid::banks::table_text {{0 3} {2 0} {15 0}} 7e-15 test]
    gomid::banks::read_table $path 3
} -result {{0 3} {2 0} {15 0}}

test banks-table-2 {a garbled, short, out-of-range or missing table fails} -body {
    list [catch {gomid::banks::read_table [file join $cases garbled.txt] 32} garbled] \
        [catch {gomid::banks::read_table [file join $cases short.txt] 32} short] \
        [catch {gomid::banks::read_table [file join $cases range.txt] 32} range] \
        [catch {gomid::banks::read_table [file join $cases none.txt] 32} missing] \
        [string match "*not a whole number*" $garbled] [string match "*holds 3 states*" $short] \
        [string match "*outside 0 to 15*" $range] [string match "*missing*" $missing]
} -result {1 1 1 1 1 1 1 1}

# Measurement

test banks-measure-1 {gate capacitances per side from currents and voltages} -body {
    lmap c [gomid::measure::gate_capacitances [row 10e9 100e-15 50e-15]] {format %.3f [expr {$c * 1e15}]}
} -result {100.000 50.000}

test banks-measure-2 {bank balance: the worst state in units, whichever state holds it} -body {
    set a [dict create 0 [list [row 10e9 100e-15 100e-15 104e-15 104e-15]] 1 [list [row 10e9 100e-15 100e-15 100e-15 100e-15]]]
    set b [dict create 0 [list [row 10e9 100e-15 100e-15 100e-15 100e-15]] 1 [list [row 10e9 100e-15 100e-15 104e-15 104e-15]]]
    set first [gomid::measure::bank_balance $a 2e-15]
    set second [gomid::measure::bank_balance $b 2e-15]
    list [format %.3f [dict get $first units]] [dict get $first state] [dict get $second state]
} -result {2.000 0 1}

test banks-measure-3 {the unit is the mean on less off of p and n; none or a negative one fails} -body {
    set unit [gomid::measure::bank_unit [dict create 0 [list [row 10e9 10e-15 12e-15]] 1 [list [row 10e9 17e-15 19e-15]]]]
    list [format %.3f [expr {$unit * 1e15}]] \
        [catch {gomid::measure::bank_unit [dict create 0 [list [row 10e9 17e-15 19e-15]] 1 [list [row 10e9 10e-15 12e-15]]]}] \
        [catch {gomid::measure::bank_unit [dict create 0 [list [row 10e9 10e-15]] 1 [list [row 10e9 17e-15]]]}]
} -result {7.000 1 1}

test banks-measure-4 {a garbled bank table from the bench fails} -body {
    list [catch {gomid::measure::read_states [file join $cases banks_garbled.txt] {iip v(ip) iin v(in) iqp v(qp) iqn v(qn)}} message] \
        [catch {gomid::measure::bank_balance [dict create 0 [list {1e10 0 1}]] 1e-15}]
} -result {1 1}

test banks-known-1 {a known capacitor through ngspice: 100 fF to ground and 50 fF across the pair read 200 fF a side} -body {
    set deck [join [list "* Known capacitor" \
        "Vcm cm 0 dc 0.6" "Vip ip cm dc 0 ac 0.5" "Vin in cm dc 0 ac 0.5 180" \
        "Cp ip 0 100f" "Cn in 0 100f" "Cd ip in 50f" \
        ".control" "set wr_singlescale" "set wr_vecnames" "ac lin 1 10e9 10e9" \
        "let state = 0 * frequency" "let iip = -i(vip)" "let iin = -i(vin)" "wrdata known.txt state iip v(ip) iin v(in)" \
        "set appendwrite" "ac lin 1 10e9 10e9" "let state = 0 * frequency + 1" "let iip = -i(vip)" "let iin = -i(vin)" \
        "wrdata known.txt state iip v(ip) iin v(in)" {*}[gomid::banks::measure_lines {ip in}] ".endc" ".end"] \n]
    set result [gomid::ngspice::run [list [dict create name banks/known deck "$deck\n" measures {c_ip c_in}]]]
    set table [gomid::measure::read_states [file join [dict get $result banks/known folder] known.txt] {iip v(ip) iin v(in)}]
    set bench [gomid::measure::gate_capacitances [lindex [dict get $table 0] 0]]
    set study [dict get $result banks/known measures]
    list {*}[lmap c $bench {format %.2f [expr {$c * 1e15}]}] \
        [format %.2f [expr {[dict get $study c_ip] * 1e15}]] [format %.2f [expr {[dict get $study c_in] * 1e15}]]
} -result {200.00 200.00 200.00 200.00}

# Invariant 4 on the built cells and the committed table

test invariant-4 {with the table applied, I and Q differ by at most one unit at every code, process and temperature} -body {
    set design [design_of $root]
    set table [gomid::banks::read_table [file join $root design bank_table.txt] 32]
    set points [gomid::banks::study $spec [dict get $design modulator] [cellfile $root] \
        [file join $root build xband models spiral.inc] [banked $design $table] invariant]
    set failures [gomid::banks::check $points]
    list [llength $points] [llength $failures] [lrange $failures 0 4]
} -result {15 0 {}}

test invariant-4-two-apart {a hand-made table that leaves one code two units apart fails} -body {
    set design [design_of $root]
    set table [gomid::banks::read_table [file join $cases two_apart.txt] 32]
    set points [gomid::banks::study $spec [dict get $design modulator] [cellfile $root] \
        [file join $root build xband models spiral.inc] [banked $design $table] two_apart {tt typ}]
    set failures [lsearch -all -inline -index 1 [gomid::banks::check $points] 5]
    list [llength $failures] [expr {[tcl::mathfunc::min {*}[lmap failure $failures {lindex $failure 2}]] >= 2.0}]
} -result {3 1}

test invariant-4-garbled {a garbled table stops the check} -body {
    list [catch {gomid::banks::read_table [file join $cases garbled.txt] 32} message] $message
} -match glob -result {1 {bank table * line *: 'x' is not a whole number}}

gomid::ngspice::root $saved_root
cleanupTests
