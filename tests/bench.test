# Phase shifter benches

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[file join $root lib] ni $auto_path} {
    set auto_path [linsert $auto_path 0 [file join $root lib]]
}
package require gomid
set cases [file join $root tests cases bench]
set spec [gomid::spec::read [file join $root specs xband.tcl]]

# Stand-in design: 6 DAC bits, 150 uA of DAC reference and 100 uA into the replica
set design {dac_bits 6 iref 150e-6 irep 100e-6}

# Control table of the ideal vector sum: the sign and the 6-bit magnitude of cos and sin of k x 11.25 deg
proc ideal_controls {{bits 6}} {
    set top [expr {(1 << $bits) - 1}]
    set controls {}
    for {set state 0} {$state < 32} {incr state} {
        set angle [expr {$state * 11.25 * acos(-1) / 180.0}]
        set cosine [expr {cos($angle)}]
        set sine [expr {sin($angle)}]
        lappend controls [dict create sign_i [expr {$cosine > -1e-9}] sign_q [expr {$sine > -1e-9}] \
            dac_i [expr {round($top * abs($cosine))}] dac_q [expr {round($top * abs($sine))}]]
    }
    return $controls
}
set controls [ideal_controls]

# Start from empty run folders, so that every run is timed
file delete -force [file join $root build tests bench]

set standins [list [file join $cases standin_filter.spice] [file join $cases standin_modulator.spice]]

proc lines_of {deck pattern} {
    return [lsearch -all -inline -glob [split $deck \n] $pattern]
}

# Run a deck through the project's runner in a folder of the tests
proc run_deck {name deck} {
    global root
    set saved [gomid::ngspice::root]
    gomid::ngspice::root [file join $root build tests bench]
    set start [clock milliseconds]
    try {
        set results [gomid::ngspice::run [list [dict create name $name deck $deck]]]
    } finally {
        gomid::ngspice::root $saved
    }
    puts [format "    %s: ngspice run of %.2f s in %s" $name [expr {([clock milliseconds] - $start) / 1000.0}] \
        [dict get $results $name folder]]
    return [dict get $results $name folder]
}

proc run_post {script folder args} {
    global root env
    set env(SIGNOFF_DIR) $folder
    try {
        set code [catch {exec tclsh [file join $root benches $script] {*}$args} output]
    } finally {
        unset env(SIGNOFF_DIR)
    }
    if {$code} {
        return -code error $output
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return [list $values $output]
}

# The states deck

test bench-states-1 {the states deck begins with its title and declares the nominal vdd before it is used} -body {
    set deck [gomid::bench::states $spec $design $controls test]
    set lines [split $deck \n]
    list [string match {\* States bench:*} [lindex $lines 0]] [expr {[lsearch -exact $lines {.param vdd = 1.2}] > 0}] \
        [expr {[lsearch -exact $lines {.param vdd = 1.2}] < [lsearch -exact $lines {Vdd vdd 0 dc {vdd}}]}] \
        [lindex $lines end-1]
} -result {1 1 1 .end}

test bench-states-2 {the modulator is instantiated with the fixed pin order, for 6 DAC bits} -body {
    set deck [gomid::bench::states $spec $design $controls test]
    set at [lsearch -glob [split $deck \n] {Xmodulator *}]
    set pins [regexp -all -inline {\S+} [string map {+ {}} [join [lrange [split $deck \n] $at [expr {$at + 1}]]]]]
    list [lrange $pins 1 end-1] [lindex $pins end] [lines_of $deck Xfilter*]
} -result {{ip in qp qn outp outn vdd 0 vcm iref irep sign_i sign_ib sign_q sign_qb dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5} vector_modulator {{Xfilter inp inn ip qp in qn vcm vcm 0 quad_filter}}}

test bench-states-3 {references from vdd, ports of 50 ohm per side behind DC blocks, nine points over the band} -body {
    set deck [gomid::bench::states $spec $design $controls test]
    concat [lines_of $deck I*] [lines_of $deck R*] [lines_of $deck {Vsrc*}] [lines_of $deck {Vload*}] [lines_of $deck {  ac *}]
} -result {{Iref vdd iref 150e-6} {Irep vdd irep 100e-6} {Rportinp srcp portinp 50} {Rportinn srcn portinn 50} {Rportoutp portoutp loadp 50} {Rportoutn portoutn loadn 50} {Vsrcp srcp 0 dc 0 ac 0.5} {Vsrcn srcn 0 dc 0 ac 0.5 180} {Vloadp loadp 0 dc 0 ac 0} {Vloadn loadn 0 dc 0 ac 0 180} {  ac lin 9 8e9 12e9} {  ac lin 9 8e9 12e9}}

# State 5 (56.25 deg) by hand: cos 0.5556 and sin 0.8315, codes round(63 x) = 35 (100011) and 52 (110100)
test bench-states-4 {the control vectors carry each state's sign and bits, LSB as bit 0, and the complements} -body {
    set deck [gomid::bench::states $spec $design $controls test]
    set bits {}
    foreach path {i q} {
        set code 0
        for {set bit 0} {$bit < 6} {incr bit} {
            set values [lrange [lindex [lines_of $deck "compose ctl_dac_$path$bit values *"] 0] 3 end]
            incr code [expr {[lindex $values 5] << $bit}]
        }
        lappend bits $code
    }
    list $bits [lines_of $deck {  alter esign_i*}] [llength [lines_of $deck {E* 0 vdd 0 0}]]
} -result {{35 52} {{  alter esign_i gain = ctl_sign_i[row]} {  alter esign_ib gain = 1 - ctl_sign_i[row]}} 16}

test bench-states-5 {the deck follows the specification's nominal supply, band and port, and is the same each time} -body {
    set other [dict merge $spec {supply {1.0 1.1 1.2} band {9e9 11e9} port_impedance 75}]
    set deck [gomid::bench::states $other $design $controls test]
    list [lines_of $deck {.param vdd*}] [lindex [lines_of $deck {  ac *}] 0] [lindex [lines_of $deck Rportinp*] 0] \
        [expr {$deck eq [gomid::bench::states $other $design $controls test]}]
} -result {{{.param vdd = 1.1}} {  ac lin 9 9e9 11e9} {Rportinp srcp portinp 75} 1}

foreach {name change message} {
    bits {dict unset trial_design dac_bits} {bench: the design has no dac_bits}
    reference {dict set trial_design iref -1e-6} {bench: iref '-1e-6' is not a positive number}
    count {set trial_controls [lrange $trial_controls 0 30]} {bench: the control table must hold 32 states*}
    sign {lset trial_controls 3 [dict replace [lindex $trial_controls 3] sign_q 2]} {bench: state 3: sign_q is '2', not 0 or 1}
    code {lset trial_controls 7 [dict replace [lindex $trial_controls 7] dac_i 64]} {bench: state 7: dac_i is '64', not a code from 0 to 63}
    key {lset trial_controls 9 [dict remove [lindex $trial_controls 9] dac_q]} {bench: state 9 of the control table has no dac_q}
} {
    test bench-states-bad-$name "the states deck refuses a bad design or control table: $name" -body {
        set trial_design $design
        set trial_controls $controls
        eval $change
        gomid::bench::states $spec $trial_design $trial_controls test
    } -returnCodes error -match glob -result $message
}

test bench-states-bad-option {an unknown option or one without a value fails} -body {
    list [catch {gomid::bench::states $spec $design $controls test -includes {}} unknown] $unknown \
        [catch {gomid::bench::states $spec $design $controls test -include} odd] $odd
} -result {1 {bench: unknown option '-includes' (use -include)} 1 {bench: option '-include' has no value}}

# The compression decks

# By hand: -26 dBm is 2.512 uW, an EMF of sqrt(800 x 2.512e-6) = 0.044828 V; -2 dBm gives 0.710469 V
test bench-compression-1 {the short form: four steps from the reference, the states driven, the transient} -body {
    set deck [gomid::bench::compression $spec $design $controls {4 12} test]
    list [lines_of $deck {compose ctl_emf*}] [lines_of $deck {compose ctl_state*}] [lines_of $deck {    tran *}] \
        [lines_of $deck Vtone*] [lines_of $deck {    alter esrc*}] [llength [lines_of $deck {compose ctl_*}]]
} -result {{{compose ctl_emf values 0.044827549 0.44827549 0.564345405 0.710468772}} {{compose ctl_state values 4 12 0}} {{    tran 1e-12 2.501e-9 1.5e-9 1e-12}} {{Vtone tone 0 dc 0 sin(0 1 10e9)}} {{    alter esrcp gain = 0.5 * ctl_emf[step]} {    alter esrcn gain = -0.5 * ctl_emf[step]}} 16}

test bench-compression-2 {the study covers the given states over its longer list of steps} -body {
    set deck [gomid::bench::compression_study $spec $design $controls {0 1 2 3 4} test]
    list [llength [lrange [lindex [lines_of $deck {compose ctl_emf*}] 0] 3 end]] [lines_of $deck {compose ctl_state*}]
} -result {18 {{compose ctl_state values 0 1 2 3 4 0}}}

foreach {name states options message} {
    range {4 32} {} {bench: state '32' is not one of 0 to 31}
    twice {4 4} {} {bench: state 4 is driven twice}
    none {} {} {bench: no state to drive}
    many {4} {-steps {-26 -9 -7 -6 -5 -3}} {bench: 6 power steps, at most 5 in the short form}
    reference {4} {-steps {-20 -8 -6 -4 -2}} {bench: the reference step -20 dBm lies above -26.0 dBm}
    order {4} {-steps {-26 -6 -8 -4 -2}} {bench: power steps '-26 -6 -8 -4 -2' do not rise}
    number {4} {-steps {-26 -6 x}} {bench: power step 'x' is not a number}
    one {4} {-steps {-26}} {bench: a compression bench needs a reference step and at least one more}
} {
    test bench-compression-bad-$name "the compression deck refuses: $name" -body {
        gomid::bench::compression $spec $design $controls $states test {*}$options
    } -returnCodes error -result $message
}

# Runs with the stand-ins: a filter of 200 ohm differential input whose I output copies the input and whose Q
# output is its derivative times 1/(2 pi 10 GHz), and a modulator that sums code/63 of each path with a gain of 0.5
# at full code. By hand, state k then has S21 = 0.5 (wi + j f/10 GHz wq), wi and wq its signed codes over 63.
proc hand_states {controls} {
    set worst_phase 0.0
    set worst_gain 0.0
    foreach f {8e9 8.5e9 9e9 9.5e9 10e9 10.5e9 11e9 11.5e9 12e9} {
        set ratio [expr {$f / 10e9}]
        set phase_sum 0.0
        set decibels {}
        set state 0
        foreach entry $controls {
            set wi [expr {([dict get $entry sign_i] ? 1.0 : -1.0) * [dict get $entry dac_i] / 63.0}]
            set wq [expr {([dict get $entry sign_q] ? 1.0 : -1.0) * [dict get $entry dac_q] / 63.0}]
            set error [expr {atan2($ratio * $wq, $wi) * 180.0 / acos(-1) - $state * 11.25}]
            set error [expr {$error - 360.0 * round($error / 360.0)}]
            set phase_sum [expr {$phase_sum + $error * $error}]
            lappend decibels [expr {20.0 * log10(0.5 * hypot($wi, $ratio * $wq))}]
            incr state
        }
        set mean [expr {[tcl::mathop::+ {*}$decibels] / 32.0}]
        set gain_sum 0.0
        foreach value $decibels {
            set gain_sum [expr {$gain_sum + ($value - $mean) ** 2}]
        }
        set worst_phase [expr {max($worst_phase, sqrt($phase_sum / 32.0))}]
        set worst_gain [expr {max($worst_gain, sqrt($gain_sum / 32.0))}]
        if {$f == 10e9} {
            set middle $mean
        }
    }
    return [dict create rms_phase_error_deg $worst_phase rms_gain_error_db $worst_gain mean_gain_10ghz_db $middle]
}

# By hand: 1.2 V / 240 ohm + 150 uA + 100 uA = 5.25 mA; Zin 200 ohm gives |S11| = 1/3, 9.5424 dB; Zout 2 x 75 ohm gives
# |S22| = 50/250, 13.9794 dB, which the 100 pF DC blocks (0.16 ohm at 10 GHz) move by under 0.001 dB
test bench-run-1 {the states deck and post script with the stand-ins give the hand figures} -body {
    puts "bench: the states deck with the stand-in filter and modulator"
    set deck [gomid::bench::states $spec $design $controls test -include $standins]
    set folder [run_deck states $deck]
    lassign [run_post states_post.tcl $folder 8e9 12e9 50] values
    set hand [hand_states $controls]
    puts [format "    rms phase error %s deg (by hand %.4f), rms gain error %s dB (%.4f), mean gain %s dB (%.4f)" \
        [dict get $values rms_phase_error_deg] [dict get $hand rms_phase_error_deg] \
        [dict get $values rms_gain_error_db] [dict get $hand rms_gain_error_db] \
        [dict get $values mean_gain_10ghz_db] [dict get $hand mean_gain_10ghz_db]]
    set checks {}
    foreach name {rms_phase_error_deg rms_gain_error_db mean_gain_10ghz_db} {
        lappend checks [expr {abs([dict get $values $name] - [dict get $hand $name]) < 0.001}]
    }
    list {*}$checks [dict get $values supply_current_ma] [dict get $values input_return_loss_db] \
        [expr {abs([dict get $values output_return_loss_db] - 13.9794) < 0.001}]
} -result {1 1 1 5.2500 9.5424 1}

# The sign-off writes .param vdd for its corner after the deck; the later line wins, so 1.08 V / 240 ohm + 250 uA
test bench-run-2 {a vdd set after the deck, as the sign-off sets it, overrides the nominal one} -body {
    puts "bench: the states deck with vdd set to 1.08 V after it"
    set deck [gomid::bench::states $spec $design $controls test -include $standins]
    set deck [string map [list "\n.end\n" "\n.param vdd = 1.08\n.end\n"] $deck]
    lassign [run_post states_post.tcl [run_deck states_low $deck] 8e9 12e9 50] values
    dict get $values supply_current_ma
} -result {4.7500}

# By hand: the stand-in pair compresses as s tanh(v/s), s = 0.6 V (0.5 + 0.5 code/63). Its describing function
# N(u) = 2/(pi u) x integral of tanh(u sin x) sin x over half a period gives the compression at each step, the pair's
# amplitude being 2/3 of the EMF; the 1 dB point is interpolated between the steps as the post script does.
proc describing {u} {
    set sum 0.0
    set count 2000
    for {set point 0} {$point < $count} {incr point} {
        set x [expr {acos(-1) * ($point + 0.5) / $count}]
        set sum [expr {$sum + tanh($u * sin($x)) * sin($x)}]
    }
    return [expr {2.0 * $sum / $count / $u}]
}

proc hand_p1db {code {steps {-26 -8 -6 -4 -2}}} {
    set knee [expr {0.6 * (0.5 + 0.5 * $code / 63.0)}]
    set compression {}
    foreach dbm $steps {
        set amplitude [expr {2.0 / 3.0 * sqrt(800.0 * pow(10.0, ($dbm - 30.0) / 10.0))}]
        lappend compression $dbm [describing [expr {$amplitude / $knee}]]
    }
    set reference [lindex $compression 1]
    set previous {}
    foreach {dbm value} $compression {
        set decibels [expr {20.0 * log10($reference / $value)}]
        if {$decibels >= 1.0} {
            lassign $previous below low
            return [expr {$below + (1.0 - $low) * ($dbm - $below) / ($decibels - $low)}]
        }
        set previous [list $dbm $decibels]
    }
    return ""
}

test bench-run-3 {the compression deck and post script with the stand-ins give the hand 1 dB points} -body {
    puts "bench: the compression deck for states 0 and 4 with the stand-ins"
    set deck [gomid::bench::compression $spec $design $controls {0 4} test -include $standins]
    lassign [run_post compression_post.tcl [run_deck compression $deck] 10e9 50 0 4] values
    set zero [hand_p1db 63]
    set four [hand_p1db 45]
    puts [format "    state 0 at %s dBm (by hand %.4f), state 4 at %s dBm (by hand %.4f), least %s dBm" \
        [dict get $values state00_input_p1db_dbm] $zero [dict get $values state04_input_p1db_dbm] $four \
        [dict get $values input_p1db_dbm]]
    list [expr {abs([dict get $values state00_input_p1db_dbm] - $zero) < 0.005}] \
        [expr {abs([dict get $values state04_input_p1db_dbm] - $four) < 0.005}] \
        [expr {[dict get $values input_p1db_dbm] == [dict get $values state04_input_p1db_dbm]}]
} -result {1 1 1}

test bench-run-4 {the study deck runs, and the post script reads its longer steps} -body {
    puts "bench: the compression study deck for state 4 with the stand-ins"
    set deck [gomid::bench::compression_study $spec $design $controls {4} test -include $standins]
    lassign [run_post compression_post.tcl [run_deck study $deck] 10e9 50 4] values output
    set four [hand_p1db 45 $gomid::bench::study_steps]
    puts [format "    state 4 at %s dBm over 1 dB steps (by hand %.4f)" [dict get $values input_p1db_dbm] $four]
    expr {abs([dict get $values input_p1db_dbm] - $four) < 0.005}
} -result 1

cleanupTests
