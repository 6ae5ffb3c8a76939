# The filter's load over the states

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set saved_root $gomid::ngspice::buildRoot
gomid::ngspice::root [file join $root build tests load]
set spec [gomid::spec::read [file join $root specs xband.tcl]]
set cases [file join $root tests cases load]
set scratch [file join $root build tests load]
file mkdir $scratch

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

# A row of figures for worst and spread
proc row {state phase amplitude gi gq ci cq} {
    return [dict create state $state phase_deg $phase amplitude_db $amplitude gi $gi gq $gq ci $ci cq $cq]
}

# A case file's text
proc readcase {file} {
    set channel [open [file join $::cases $file]]
    set text [read $channel]
    close $channel
    return $text
}

# Control and bank tables

test load-control-1 {the written control table reads back} -body {
    set control [list [dict create sign_i 1 sign_q 0 dac_i 63 dac_q 6] [dict create sign_i 0 sign_q 1 dac_i 0 dac_q 62]]
    set path [file join $scratch control.txt]
    gomid::netlist::write_file $path [gomid::modulator::control_text $control test]
    gomid::modulator::read_control $path 2 6
} -result {{sign_i 1 sign_q 0 dac_i 63 dac_q 6} {sign_i 0 sign_q 1 dac_i 0 dac_q 62}}

test load-control-2 {a garbled, short, out-of-range, unsigned, unordered or missing control table fails} -body {
    set messages {}
    foreach {file pattern} {
        control_garbled.txt {*line 3: 'x9' is not a whole number}
        control_short.txt {*holds 2 states, not 4}
        control_range.txt {*line 3: code '64' lies outside 0 to 63}
        control_sign.txt {*line 3: sign '2' is not 0 or 1}
        control_order.txt {*line 3: state 2 where state 1 is due}
        none.txt {control table * is missing}
    } {
        lappend messages [catch {gomid::modulator::read_control [file join $cases $file] 4 6} message] [string match $pattern $message]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test load-controls-1 {each state takes the bank units of its line in the bank table} -body {
    set controls [gomid::load::controls [file join $cases control_four.txt] [file join $cases bank_four.txt] 4 6]
    list [lindex $controls 0] [lindex $controls 3]
} -result {{sign_i 1 sign_q 0 dac_i 63 dac_q 6 bank_i 0 bank_q 7} {sign_i 0 sign_q 0 dac_i 0 dac_q 35 bank_i 15 bank_q 0}}

test load-controls-2 {a bank table that is short for the control table fails} -body {
    list [catch {gomid::load::controls [file join $cases control_four.txt] [file join $root tests cases banks short.txt] 4 6} message] \
        [string match "*holds 3 states, not 4" $message]
} -result {1 1}

# Rows from the benches' tables

test load-rows-1 {phase and amplitude from VI and VQ, G and C from the gates, each path the mean of p and n} -body {
    set rows [gomid::load::rows [file join $cases filter_two.txt] [file join $cases banks_two.txt] 8e9 12e9]
    lmap row $rows {
        list [dict get $row state] [format %.3f [dict get $row phase_deg]] [format %.4f [dict get $row amplitude_db]] \
            [format %.3f [expr {[dict get $row gi] * 1e3}]] [format %.3f [expr {[dict get $row gq] * 1e3}]] \
            [format %.2f [expr {[dict get $row ci] * 1e15}]] [format %.2f [expr {[dict get $row cq] * 1e15}]]
    }
} -result {{0 0.000 0.0000 2.100 1.000 100.00 110.00} {1 5.000 0.8279 1.000 3.000 100.00 100.00}}

test load-rows-2 {a garbled or missing table, unlike state counts, or a missing gate fail} -body {
    set results {}
    foreach {filter banks pattern} {
        filter_garbled.txt banks_two.txt {*'nan' is not a number}
        none.txt banks_two.txt {table * is missing}
        filter_two.txt none.txt {table * is missing}
        filter_two.txt banks_four.txt {*holds 2 states and * 4}
        filter_two.txt banks_two_gates.txt {*has no vector iqp*}
    } {
        lappend results [catch {gomid::load::rows [file join $cases $filter] [file join $cases $banks] 8e9 12e9} message] \
            [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test load-rows-3 {a band that holds no point of the table fails} -body {
    list [catch {gomid::load::rows [file join $cases filter_two.txt] [file join $cases banks_two.txt] 13e9 14e9} message] $message
} -result {1 {no point of the table lies in 1.3e+10 to 1.4e+10 Hz}}

# Worst and spread

test load-worst-1 {the greatest phase and amplitude, in both orders} -body {
    set a [row 0 2.0 1.5 0 0 0 0]
    set b [row 1 7.9 0.2 0 0 0 0]
    list [dict get [gomid::load::worst [list $a $b] phase_deg] state] [dict get [gomid::load::worst [list $b $a] phase_deg] state] \
        [dict get [gomid::load::worst [list $a $b] amplitude_db] state] [dict get [gomid::load::worst [list $b $a] amplitude_db] state] \
        [catch {gomid::load::worst {} phase_deg}]
} -result {1 1 0 0 1}

test load-spread-1 {the largest |G_I - G_Q| and |C_I - C_Q| and their states, either side heavier, in both orders} -body {
    set a [row 0 0 0 5.6e-3 3.2e-3 340e-15 343e-15]
    set b [row 1 0 0 3.0e-3 5.5e-3 350e-15 330e-15]
    set first [gomid::load::spread [list $a $b]]
    set second [gomid::load::spread [list $b $a]]
    list [format %.2f [expr {[dict get $first conductance value] * 1e3}]] [dict get $first conductance state] \
        [dict get $second conductance state] [format %.1f [expr {[dict get $first capacitance value] * 1e15}]] \
        [dict get $first capacitance state] [dict get $second capacitance state] [catch {gomid::load::spread {}}]
} -result {2.50 1 1 20.0 1 1 1}

# Table text and post figures

test load-table-1 {one line a state with signed codes, bank units and the figures in their units} -body {
    set rows [list [row 0 4.251 1.0514 5.61e-3 3.891e-3 340.12e-15 339.2e-15] [row 1 7.9186 1.4432 3.188e-3 5.59e-3 343.1e-15 339.4e-15]]
    set controls [list [dict create sign_i 1 sign_q 0 dac_i 63 dac_q 6 bank_i 0 bank_q 7] \
        [dict create sign_i 1 sign_q 1 dac_i 0 dac_q 62 bank_i 10 bank_q 0]]
    lrange [split [gomid::load::table_text $rows $controls {"a header"}] \n] 0 3
} -result {{# a header} {# state, I code, Q code, I/Q units, phase (deg), amplitude (dB), G_I (mS), G_Q (mS), C_I (fF), C_Q (fF)} { 0  +63   -6   0/7   4.25  1.051  5.610  3.891  340.1  339.2} { 1   +0  +62  10/0   7.92  1.443  3.188  5.590  343.1  339.4}}

test load-figures-1 {the named figures of a post script's output; a garbled line or a missing figure fails} -body {
    list [gomid::load::figures [readcase post_good.txt] {rms_gain_error_db rms_phase_error_deg}] \
        [catch {gomid::load::figures [readcase post_garbled.txt] rms_phase_error_deg} garbled] $garbled \
        [catch {gomid::load::figures [readcase post_good.txt] supply_current_ma} missing] $missing \
        [catch {gomid::load::figures "" rms_phase_error_deg}]
} -result {{rms_gain_error_db 0.8486 rms_phase_error_deg 3.1240} 1 {post script line 'rms_gain_error_db = oops' is not a figure} 1 {the post script printed no supply_current_ma} 1}

# Second methods

test load-known-1 {a known conductance through ngspice: 1 kohm to ground and 1 kohm across the pair read 3 mS a side} -body {
    set deck [join [list "* Known conductance" \
        "Vcm cm 0 dc 0.6" "Vip ip cm dc 0 ac 0.5" "Vin in cm dc 0 ac 0.5 180" \
        "Rp ip 0 1k" "Rn in 0 1k" "Rd ip in 1k" "Cp ip 0 100f" "Cn in 0 100f" \
        ".control" "set wr_singlescale" "set wr_vecnames" "unset appendwrite" "let row = 0" "while row < 2" \
        "  ac lin 1 10e9 10e9" "  let state = 0 * frequency + row" "  let iip = -i(vip)" "  let iin = -i(vin)" \
        "  wrdata known.txt state iip v(ip) iin v(in)" "  destroy all" "  set appendwrite" "  let row = row + 1" "end" \
        ".endc" ".end"] \n]
    set result [gomid::ngspice::run [list [dict create name known deck "$deck\n"]]]
    set table [gomid::measure::read_states [file join [dict get $result known folder] known.txt] {iip v(ip) iin v(in)}]
    set row [lindex [dict get $table 0] 0]
    concat [lmap g [gomid::measure::gate_conductances $row] {format %.4f [expr {$g * 1e3}]}] \
        [lmap c [gomid::measure::gate_capacitances $row] {format %.2f [expr {$c * 1e15}]}]
} -result {3.0000 3.0000 100.00 100.00}

test load-bench-1 {the study's row of the filter bench's state against the filter bench itself, on the built cells} -body {
    set design [design_of $root]
    set modulator [dict get $design modulator]
    set state [dict get $modulator bank worst_code]
    set bench [gomid::modulator::bench_design $modulator]
    set controls [gomid::load::controls [file join $root build xband design control.txt] \
        [file join $root build xband design bank_table.txt] 32 [dict get $modulator dac bits]]
    set specfile specs/xband.tcl
    set cells [list build/xband/extract/quad_filter.spice build/xband/extract/vector_modulator.spice build/xband/cells/cap_bank.spice]
    set jobs [list \
        [dict create name states deck [gomid::flow::with_models $specfile $spec tt [gomid::bench::filter_states $spec $bench $controls test] $cells]] \
        [dict create name single deck [gomid::flow::with_models $specfile $spec tt [gomid::bench::filter $spec $bench $controls $state test] $cells]]]
    set results [gomid::ngspice::run $jobs]
    set table [gomid::measure::read_states [file join [dict get $results states folder] filter_states.txt] {vi vq}]
    set study [gomid::measure::iq_balance [dict get $table $state] 8e9 12e9]
    set single [gomid::measure::iq_balance [gomid::measure::read_vectors [file join [dict get $results single folder] filter_ac.txt] {vi vq}] 8e9 12e9]
    puts [format "load-bench-1: state %d, study %.4f deg %.4f dB, filter bench %.4f deg %.4f dB" $state \
        [dict get $study phase_error_deg] [dict get $study amplitude_error_db] [dict get $single phase_error_deg] [dict get $single amplitude_error_db]]
    list [expr {abs([dict get $study phase_error_deg] - [dict get $single phase_error_deg]) < 0.01}] \
        [expr {abs([dict get $study amplitude_error_db] - [dict get $single amplitude_error_db]) < 0.001}]
} -result {1 1}

# Neutralisers

test load-neutraliser-1 {the netlist writer puts a cmim from each pair gate to the other side's drain, only when sized} -body {
    set modulator [dict get [design_of $root] modulator]
    set plain [gomid::modulator::netlist [dict remove $modulator neutraliser] test]
    set text [gomid::modulator::netlist [dict merge $modulator [dict create neutraliser {w 6.465 l 6.465 farad 63.73e-15}]] test]
    list [regexp -all -line {^XN} $plain] [lsearch -all -inline [split $text \n] XN*]
} -result {0 {{XNIP din ip cap_cmim w=6.465u l=6.465u} {XNIN dip in cap_cmim w=6.465u l=6.465u} {XNQP dqn qp cap_cmim w=6.465u l=6.465u} {XNQN dqp qn cap_cmim w=6.465u l=6.465u}}}

test load-neutraliser-2 {a scale that is not a positive number fails before any run} -body {
    list [catch {gomid::modulator::neutraliser $spec {} {} none none none 0} message] $message
} -result {1 {neutraliser: scale '0' is not a positive number}}

# Dummy tail

test load-dummy-1 {a path at code 0 runs at the dummy code with both sign lines high, in the loop over the states and in the single state; others are left as they are} -body {
    set controls [gomid::load::dummied [list [dict create sign_i 1 sign_q 1 dac_i 0 dac_q 62] [dict create sign_i 0 sign_q 1 dac_i 13 dac_q 59]] 16]
    set design [dict create dac_bits 6 iref 76e-6 irep 80e-6]
    set spec4 [dict merge $spec {bits 1}]
    set deck [gomid::bench::filter $spec4 $design $controls 0 test]
    list $controls [lsearch -all -inline [split $deck \n] "*esign_i*"] [lsearch -inline [split $deck \n] "compose ctl_dummy_i*"]
} -result {{{sign_i 1 sign_q 1 dac_i 16 dac_q 62 dummy_i 1} {sign_i 0 sign_q 1 dac_i 13 dac_q 59}} {{  alter esign_i gain = ctl_sign_i[row] + ctl_dummy_i[row] - ctl_sign_i[row] * ctl_dummy_i[row]} {  alter esign_ib gain = 1 - ctl_sign_i[row] + ctl_dummy_i[row] * ctl_sign_i[row]} {  alter esign_i gain = ctl_sign_i[0] + ctl_dummy_i[0] - ctl_sign_i[0] * ctl_dummy_i[0]} {  alter esign_ib gain = 1 - ctl_sign_i[0] + ctl_dummy_i[0] * ctl_sign_i[0]}} {compose ctl_dummy_i values 1 0 0}}

test load-dummy-2 {without a dummy the deck's sign lines are as before; a dummy flag other than 0 or 1 and a code of 0 fail} -body {
    set design [dict create dac_bits 6 iref 76e-6 irep 80e-6]
    set spec4 [dict merge $spec {bits 1}]
    set controls [list [dict create sign_i 1 sign_q 1 dac_i 0 dac_q 62] [dict create sign_i 0 sign_q 1 dac_i 13 dac_q 59]]
    set deck [gomid::bench::filter $spec4 $design $controls 0 test]
    set bad [list [dict create sign_i 1 sign_q 1 dac_i 0 dac_q 62 dummy_i 2] [lindex $controls 1]]
    list [lsearch -all -inline [split $deck \n] "  alter esign_i*"] [llength [lsearch -all [split $deck \n] "*dummy*"]] \
        [catch {gomid::bench::filter $spec4 $design $bad 0 test} message] $message [catch {gomid::load::dummied $controls 0}]
} -result {{{  alter esign_i gain = ctl_sign_i[row]} {  alter esign_ib gain = 1 - ctl_sign_i[row]} {  alter esign_i gain = ctl_sign_i[0]} {  alter esign_ib gain = 1 - ctl_sign_i[0]}} 0 1 {bench: state 0: dummy_i is '2', not 0 or 1} 1}

test load-balanced-1 {bank units for the lighter side of each state, either side lighter} -body {
    set pi [expr {acos(-1)}]
    set gate [list {farad sign} {list 0.0 [expr {$sign * 2.0 * acos(-1) * 1e10 * $farad * 0.5}] [expr {$sign * 0.5}] 0.0}]
    set row0 [list 1e10 {*}[apply $gate 100e-15 1] {*}[apply $gate 100e-15 -1] {*}[apply $gate 121e-15 1] {*}[apply $gate 121e-15 -1]]
    set row1 [list 1e10 {*}[apply $gate 121e-15 1] {*}[apply $gate 121e-15 -1] {*}[apply $gate 100e-15 1] {*}[apply $gate 100e-15 -1]]
    list [gomid::load::balanced [dict create 0 [list $row0] 1 [list $row1]] 7e-15] \
        [catch {gomid::load::balanced [dict create 0 [list [list 1e10 0 1 0.5 0]]] 7e-15}]
} -result {{{3 0} {0 3}} 1}

test load-neutraliser-3 {the pair's Cgd at the loaded cell's operating point, against the tables; an unloaded cell fails} -body {
    set modulator [dict get [design_of $::root] modulator]
    set folder [file join $::root build xband tune modulator]
    set point [dict create corner tt process tt section typ vdd 1.2 temperature 27]
    set sized [gomid::modulator::neutraliser $spec $modulator $point [file join $folder vector_modulator.spice] \
        [file join $folder spiral.inc] neutraliser/loaded]
    set table [gomid::gmid::read [file join $::root build xband gmid tt.tsv]]
    set hand [dict get [gomid::modulator::at_current $table tt 27 0.13e-6 0.2 0.4 150e-6 2.4e-3] cgd]
    set bare [catch {gomid::modulator::neutraliser $spec [dict remove $modulator bank] $point [file join $folder bare.spice] \
        [file join $folder spiral.inc] neutraliser/bare} message]
    puts [format "load-neutraliser-3: Cgd %.2f fF at the operating point, %.2f fF from the tables" [expr {[dict get $sized cgd] * 1e15}] [expr {$hand * 1e15}]]
    list [expr {[dict get $sized cgd] > 55e-15 && [dict get $sized cgd] < 70e-15}] [expr {$hand / [dict get $sized cgd] > 1.0 && $hand / [dict get $sized cgd] < 1.2}] \
        [expr {abs([dict get $sized farad] - [dict get $sized cgd]) < 0.02 * [dict get $sized cgd]}] $bare [string match "*is not 50 mV above its VDSAT*" $message]
} -result {1 1 1 1 1}

# Command line

test load-cli-1 {the load step's options belong to it; a corner outside tt, slow and fast, or a scale that is no number, fails} -body {
    set gomid [file join $root bin gomid]
    set size [catch {exec tclsh $gomid size -cell x.spice} sizeMessage]
    set corner [catch {exec tclsh $gomid load -corners typical} cornerMessage]
    set scale [catch {exec tclsh $gomid neutralise -scale none} scaleMessage]
    list $size [string match "*'-cell' belongs to the load step*" $sizeMessage] $corner \
        [string match "*corner 'typical' is not one of tt, slow, fast*" $cornerMessage] \
        $scale [string match "*scale 'none' is not a positive number*" $scaleMessage]
} -result {1 1 1 1 1 1}

gomid::ngspice::root $saved_root
cleanupTests
