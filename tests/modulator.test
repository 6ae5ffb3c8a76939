# Modulator sizing

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gomid

set saved_root $gomid::ngspice::buildRoot
gomid::ngspice::root [file join $root build tests modulator]
set spec [gomid::spec::read [file join $root specs xband.tcl]]
set cases [file join $root tests cases modulator]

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

proc kinds {} {
    return {XPIP pair XSI0 switch XDI0 source}
}

# Operating points of three devices at one drift point
proc points {pair switch source} {
    set devices {}
    foreach name {XPIP XSI0 XDI0} values [list $pair $switch $source] {
        lassign $values vds vdss ids
        dict set devices $name [dict create vds $vds vdss $vdss ids $ids]
    }
    return [dict create {27 1.08 0} $devices]
}

# Headroom judge

test modulator-headroom-1 {a device 1 mV past the margin fails, 1 mV inside passes} -body {
    set under [gomid::modulator::judge_headroom [points {0.249 0.2 1e-3} {0.01 0.3 1e-3} {0.3 0.1 1e-3}] [kinds] tt]
    set over [gomid::modulator::judge_headroom [points {0.251 0.2 1e-3} {0.01 0.3 1e-3} {0.3 0.1 1e-3}] [kinds] tt]
    list [llength [dict get $under failures]] [format %.3f [dict get $under least]] [llength [dict get $over failures]]
} -result {1 0.049 0}

test modulator-headroom-2 {the least margin is found whichever device holds it} -body {
    set first [gomid::modulator::judge_headroom [points {0.30 0.2 1e-3} {0.01 0.3 1e-3} {0.35 0.1 1e-3}] [kinds] tt]
    set second [gomid::modulator::judge_headroom [points {0.40 0.2 1e-3} {0.01 0.3 1e-3} {0.25 0.1 1e-3}] [kinds] tt]
    list [lindex [dict get $first where] 1] [lindex [dict get $second where] 1]
} -result {XPIP XDI0}

test modulator-headroom-3 {a switch is judged by its drop, 1 mV each side of the limit} -body {
    set limit $gomid::modulator::switch_drop
    set inside [gomid::modulator::judge_headroom [points {0.3 0.2 1e-3} [list [expr {$limit - 1e-3}] 0.3 1e-3] {0.3 0.1 1e-3}] [kinds] tt]
    set past [gomid::modulator::judge_headroom [points {0.3 0.2 1e-3} [list [expr {$limit + 1e-3}] 0.3 1e-3] {0.3 0.1 1e-3}] [kinds] tt]
    list [llength [dict get $inside failures]] [llength [dict get $past failures]]
} -result {0 1}

test modulator-headroom-4 {a device without current is off and not judged, at any margin} -body {
    set result [gomid::modulator::judge_headroom [points {0.01 0.2 1e-9} {0.01 0.3 1e-3} {0.3 0.1 1e-3}] [kinds] tt]
    llength [dict get $result failures]
} -result 0

test modulator-headroom-5 {a device missing from the operating point fails} -body {
    set devices [dict remove [dict get [points {0.3 0.2 1e-3} {0.01 0.3 1e-3} {0.3 0.1 1e-3}] {27 1.08 0}] XDI0]
    gomid::modulator::judge_headroom [dict create {27 1.08 0} $devices] [kinds] tt
} -returnCodes error -match glob -result {no operating point of XDI0*}

test modulator-headroom-6 {a garbled log line, a point that did not converge, an empty log and a missing log fail} -body {
    set garbled [makeFile "point 27 1.08 0\n@n.xdut.xpip.nsg13_lv_nmos\[vds\] = abc\n" garbled.log]
    set lost [makeFile "point 27 1.08 0\n@n.xdut.xpip.nsg13_lv_nmos\[vds\] = -nan\n" lost.log]
    set empty [makeFile "" empty.log]
    list [catch {gomid::modulator::read_headroom $garbled}] [catch {gomid::modulator::read_headroom $lost}] \
        [catch {gomid::modulator::read_headroom $empty}] [catch {gomid::modulator::read_headroom [file join $cases none.log]}]
} -result {1 1 1 1}

test modulator-headroom-7 {a DAC source 1 mV over the VDSAT limit fails at ss and the coldest point only} -body {
    set kinds {XPIP pair XSI0 switch XDI0 source}
    set over [points {0.3 0.2 1e-3} {0.01 0.3 1e-3} {0.3 0.101 1e-3}]
    set under [points {0.3 0.2 1e-3} {0.01 0.3 1e-3} {0.3 0.099 1e-3}]
    set cold [dict create {-40 1.08 0} [dict get $over {27 1.08 0}]]
    list [llength [dict get [gomid::modulator::judge_headroom $cold $kinds ss -40] failures]] \
        [llength [dict get [gomid::modulator::judge_headroom [dict create {-40 1.08 0} [dict get $under {27 1.08 0}]] $kinds ss -40] failures]] \
        [llength [dict get [gomid::modulator::judge_headroom $cold $kinds tt -40] failures]] \
        [llength [dict get [gomid::modulator::judge_headroom $over $kinds ss -40] failures]]
} -result {1 0 0 0}

# Two switches and a pair at one drift point, each switch on with the given drop
proc switches {first second} {
    set devices [dict create XPIP {vds 0.3 vdss 0.2 ids 1e-3}]
    dict set devices XSI0 [dict create vds $first vdss 0.3 ids 1e-3]
    dict set devices XSQ0 [dict create vds $second vdss 0.3 ids 1e-3]
    return [dict create {27 1.08 0} $devices]
}

test modulator-headroom-8 {the greatest switch drop is found whichever switch holds it} -body {
    set kinds {XPIP pair XSI0 switch XSQ0 switch}
    set first [gomid::modulator::judge_headroom [switches 0.012 0.011] $kinds tt]
    set second [gomid::modulator::judge_headroom [switches 0.011 0.012] $kinds tt]
    list [dict get $first drop] [lindex [dict get $first drop_where] 1] [dict get $second drop] [lindex [dict get $second drop_where] 1]
} -result {0.012 XSI0 0.012 XSQ0}

test modulator-headroom-9 {a switch that is off gives no drop} -body {
    set devices [dict create XPIP {vds 0.3 vdss 0.2 ids 1e-3} XSI0 {vds 0.5 vdss 0.3 ids 1e-12}]
    set result [gomid::modulator::judge_headroom [dict create {27 1.08 0} $devices] {XPIP pair XSI0 switch} tt]
    list [dict get $result drop] [dict get $result drop_where] [llength [dict get $result failures]]
} -result {-Inf {} 0}

test modulator-room-1 {corners merge to the least margin, the greatest drop and the least tail, in either order} -body {
    set empty [dict create least Inf where "" drop -Inf drop_where "" tail Inf failures {}]
    set ss [dict create least 0.06 where {ss XDQ0} drop 0.010 drop_where {ss XSI0} failures {one}]
    set ff [dict create least 0.08 where {ff XPIP} drop 0.014 drop_where {ff XSQ1} failures {}]
    set ssTails {least 0.17 failures {}}
    set ffTails {least 0.16 failures {two}}
    set forward [gomid::modulator::merge_room [gomid::modulator::merge_room $empty $ss $ssTails] $ff $ffTails]
    set backward [gomid::modulator::merge_room [gomid::modulator::merge_room $empty $ff $ffTails] $ss $ssTails]
    foreach room [list $forward $backward] {
        lappend found [dict get $room least] [dict get $room where] [dict get $room drop] [dict get $room drop_where] \
            [dict get $room tail] [lsort [dict get $room failures]]
    }
    set found
} -result {0.06 {ss XDQ0} 0.014 {ff XSQ1} 0.16 {one two} 0.06 {ss XDQ0} 0.014 {ff XSQ1} 0.16 {one two}}

# Tail nodes

set tail_control [list {sign_i 1 sign_q 1 dac_i 63 dac_q 0} {sign_i 1 sign_q 1 dac_i 40 dac_q 45}]

test modulator-tail-1 {a tail 1 mV under the floor fails, 1 mV over passes, and a path without current is not judged} -body {
    set floor $gomid::modulator::tail_floor
    set low [dict create {27 1.08 0} [dict create i [expr {$floor - 1e-3}] q 0.0] {27 1.08 1} {i 0.2 q 0.2}]
    set high [dict create {27 1.08 0} [dict create i [expr {$floor + 1e-3}] q 0.0] {27 1.08 1} {i 0.2 q 0.2}]
    list [llength [dict get [gomid::modulator::judge_tails $low $tail_control tt] failures]] \
        [llength [dict get [gomid::modulator::judge_tails $high $tail_control tt] failures]]
} -result {1 0}

test modulator-tail-2 {the least tail is found in either path and either state} -body {
    set first [dict create {27 1.08 0} {i 0.15 q 0.0} {27 1.08 1} {i 0.2 q 0.2}]
    set second [dict create {27 1.08 0} {i 0.2 q 0.0} {27 1.08 1} {i 0.2 q 0.15}]
    list [dict get [gomid::modulator::judge_tails $first $tail_control tt] least] \
        [dict get [gomid::modulator::judge_tails $second $tail_control tt] least]
} -result {0.15 0.15}

test modulator-tail-3 {a missing tail of a path with current fails} -body {
    gomid::modulator::judge_tails [dict create {27 1.08 1} {i 0.2}] $tail_control tt
} -returnCodes error -match glob -result {no tail voltage of path q*}

# Partner codes

test modulator-partners-1 {partner codes from a table, a mean where two states share an I code, lines between} -body {
    set table {{sign_i 1 sign_q 1 dac_i 63 dac_q 0} {sign_i 1 sign_q 1 dac_i 40 dac_q 45}
        {sign_i 0 sign_q 1 dac_i 40 dac_q 43} {sign_i 1 sign_q 1 dac_i 0 dac_q 63}}
    set partners [gomid::modulator::partners $table 64]
    list [lindex $partners 0] [lindex $partners 20] [lindex $partners 40] [lindex $partners 63] [llength $partners]
} -result {63 54 44 0 64}

# Path tables

test modulator-blocks-1 {a block table with a wrong header, a short row or text fails} -body {
    set header [makeFile " frequency vo vo\n 1e9 1 0\n" header.txt]
    set short [makeFile " frequency vo vo vg vg\n 1e9 1 0 1\n" short.txt]
    set text [makeFile " frequency vo vo vg vg\n 1e9 1 0 x 0\n" text.txt]
    lmap path [list $header $short $text [file join $cases none.txt]] {catch {gomid::modulator::read_blocks $path {vo vg}}}
} -result {1 1 1 1}

# Known stand-in: 10 mS from the I gates into each output, 100 ohm per side to vdd, and 100 fF on each
# gate, whatever the code. By hand: Vout = 2 gm Vg (100 || 50) = 2 x 10e-3 x 33.33 = 0.6667 and in phase; C = 100 fF.
test modulator-path-1 {path gain and gate capacitance of a known stand-in against the hand values} -body {
    set sizing [dict create dac [dict create bits 2] iref 10e-6 irep 10e-6 tail {volts 0.2 tc 0} \
        replica [dict create resistor {w 1 l 10}]]
    set paths [gomid::modulator::characterise $spec $sizing [file join $cases standin.spice] \
        [file join $root models spiral.inc]]
    set entry [lindex [dict get [lindex $paths 1] codes] 3]
    set gain [lindex [dict get $entry gain] 4]
    set farad [expr {[lindex [lindex [dict get $entry admittance] 4] 1] / (2.0 * acos(-1) * 10e9)}]
    puts [format "    stand-in: gain %.4f%+.4fj against 0.6667, gate %.2f fF against 100" {*}$gain [expr {$farad * 1e15}]]
    list [expr {abs([lindex $gain 0] - 0.6667) < 0.002 && abs([lindex $gain 1]) < 0.002}] [expr {abs($farad - 100e-15) < 1e-15}] \
        [llength $paths] [llength [dict get [lindex $paths 0] codes]]
} -result {1 1 9 4}

# By hand: the output sees 100 ohm to vdd, an AC ground, and 50 fF to vss, so 10 mS and 50 fF a side
test modulator-node-1 {output node of a known stand-in against the hand values} -body {
    set sizing [dict create dac [dict create bits 2] iref 10e-6 irep 10e-6 tail {volts 0.2 tc 0} \
        replica [dict create resistor {w 1 l 10}]]
    set point [lindex [gomid::modulator::points $spec] 1]
    set deck [gomid::modulator::node_deck $spec $sizing $point [file join $cases standin_node.spice] \
        [file join $root models spiral.inc] 10e9]
    set result [gomid::ngspice::run [list [dict create name modulator/node_standin deck $deck measures {out_farad out_siemens}]]]
    set measured [dict get $result modulator/node_standin measures]
    puts [format "    stand-in node: %.2f fF against 50, %.3f mS against 10" [expr {[dict get $measured out_farad] * 1e15}] \
        [expr {[dict get $measured out_siemens] * 1e3}]]
    list [expr {abs([dict get $measured out_farad] - 50e-15) < 0.5e-15}] [expr {abs([dict get $measured out_siemens] - 10e-3) < 0.05e-3}]
} -result {1 1}

# Interpolation between the sampled codes

test modulator-sampled-1 {sampled codes of the 6-bit DAC, every code of a small one, and a larger one scaled} -body {
    set large [gomid::modulator::sampled_codes 128]
    list [gomid::modulator::sampled_codes 64] [gomid::modulator::sampled_codes 4] \
        [lrange $large 0 1] [lindex $large end] [expr {$large eq [lsort -integer -unique $large]}]
} -result {{0 1 2 3 4 6 9 13 18 25 33 42 52 63} {0 1 2 3} {0 1} 127 1}

# A monotone cubic holds a straight line exactly, and a step between its points without overshoot
test modulator-monotone-1 {a line is held exactly and a step without overshoot} -body {
    set line [gomid::modulator::Monotone {0.0 1.0 3.0 7.0} {1.0 3.0 7.0 15.0}]
    set step [gomid::modulator::Monotone {0.0 1.0 2.0 3.0} {0.0 0.0 1.0 1.0}]
    list [expr {abs([gomid::modulator::Evaluate $line 5.5] - 12.0) < 1e-12}] \
        [gomid::modulator::Evaluate $step 0.5] [gomid::modulator::Evaluate $step 2.5] \
        [expr {[gomid::modulator::Evaluate $step 1.5] > 0.0 && [gomid::modulator::Evaluate $step 1.5] < 1.0}]
} -result {1 0.0 1.0 1}

test modulator-monotone-2 {x that does not rise, a single point and a missing value fail} -body {
    lmap case {{{0 1 1} {0 1 2}} {{0 2 1} {0 1 2}} {{0} {0}} {{0 1 2} {0 1}}} {
        catch {gomid::modulator::Monotone {*}$case}
    }
} -result {1 1 1 1}

# The slack is 1e-3 of the span each side: 0.9e-3 past an end takes the end, 1.1e-3 past fails
test modulator-monotone-3 {x just inside the slack past either end takes the end, just outside fails} -body {
    set curve [gomid::modulator::Monotone {0.0 1.0 2.0} {5.0 6.0 8.0}]
    list [gomid::modulator::Evaluate $curve -0.0018] [gomid::modulator::Evaluate $curve 2.0018] \
        [catch {gomid::modulator::Evaluate $curve -0.0022}] [catch {gomid::modulator::Evaluate $curve 2.0022}]
} -result {5.0 8.0 1 1}

test modulator-ladder-1 {a ladder table reads, and a missing code, a code out of order, text or a missing file fail} -body {
    set header " v-sweep         ti              idd\n"
    set good [makeFile "$header 0 1e-8 2e-4\n 1 1e-4 3e-4\n 2 2e-4 4e-4\n 3 3e-4 5e-4\n$header 0 2e-8 2e-4\n 1 1e-4 3e-4\n 2 2e-4 4e-4\n 3 3e-4 5e-4\n" ladder.txt]
    set short [makeFile "$header 0 1e-8 2e-4\n 1 1e-4 3e-4\n 2 2e-4 4e-4\n" short.txt]
    set order [makeFile "$header 0 1e-8 2e-4\n 2 2e-4 4e-4\n 1 1e-4 3e-4\n 3 3e-4 5e-4\n" order.txt]
    set text [makeFile "$header 0 1e-8 2e-4\n 1 x 3e-4\n 2 2e-4 4e-4\n 3 3e-4 5e-4\n" text.txt]
    set sweeps [gomid::modulator::read_ladder $good 4]
    list [llength $sweeps] [lindex $sweeps 1 0] \
        {*}[lmap path [list $short $order $text [file join $cases none.txt]] {catch {gomid::modulator::read_ladder $path 4}}]
} -result {2 {2e-8 2e-4} 1 1 1 1}

# Found copies of a made-up path whose log gain and phase are straight in tail current, so the cubic holds them
# exactly: gain e^(2000 I) at -300 I rad, a load of e^(50 I) at 40 I rad from a Q code of tail current I, and an
# admittance of (1 + 100 I) mS and (10 + 1000 I) mS at every frequency. Falling puts code 33 below code 25.
proc made_up {partners {falling 0}} {
    set tails {}
    for {set code 0} {$code < 64} {incr code} {
        lappend tails [expr {1e-8 + 7e-5 * $code}]
    }
    set copies [gomid::modulator::copies {dac {bits 6}} $partners]
    set measured {}
    foreach copy $copies {
        set i [lindex $tails [dict get $copy dac_i]]
        set q [lindex $tails [dict get $copy dac_q]]
        set gain [gomid::modulator::Polar [expr {2000 * $i + 50 * $q}] [expr {-300 * $i + 40 * $q}]]
        set admittance [list [expr {1e-3 + 0.1 * $i}] [expr {10e-3 + 1.0 * $i}]]
        lappend measured [dict merge $copy [dict create gain [lrepeat 9 $gain] admittance [lrepeat 9 $admittance]]]
    }
    set ladder [lmap tail $tails {list $tail [expr {$tail + 2e-4}]}]
    if {$falling} {
        lset ladder 33 0 [lindex $tails 20]
    }
    return [list [dict create copies $measured ladder $ladder] $copies $tails]
}

test modulator-interpolate-1 {a code between samples, its partner's load and its admittance against the made-up path} -body {
    set partners [lmap code [lsearch -all [lrepeat 64 0] *] {expr {63 - $code}}]
    lassign [made_up $partners] found copies tails
    set entry [lindex [dict get [gomid::modulator::interpolate $found $copies $partners] codes] 40]
    set i [lindex $tails 40]
    set q [lindex $tails 23]
    set expected [gomid::modulator::Polar [expr {2000 * $i + 50 * $q}] [expr {-300 * $i + 40 * $q}]]
    set ratio [gomid::filter::cdiv [lindex [dict get $entry gain] 4] $expected]
    list [expr {abs([gomid::filter::cabs $ratio] - 1.0) < 1e-9 && abs([gomid::filter::carg $ratio]) < 1e-9}] \
        [expr {abs([lindex [dict get $entry admittance] 4 1] - (10e-3 + $i)) < 1e-12}] \
        [expr {abs([dict get $entry idd] - ($i + 2e-4)) < 1e-15}]
} -result {1 1 1}

test modulator-interpolate-2 {sampled tail currents that do not rise fail} -body {
    lassign [made_up [lrepeat 64 0] 1] found copies tails
    catch {gomid::modulator::interpolate $found $copies [lrepeat 64 0]} message
    string match "*do not rise*" $message
} -result 1

# The interpolated path of a code between the sampled ones against its own run, one code after the other, at tt and
# 27 C with the banks and the partners of the built control table. Over every code, frequency and point of the
# second characterisation of specs/xband.tcl the difference was at most 0.012 dB, 0.073 deg, 0.055 fF and
# 0.006 mS, and a factor of 2 is 6 dB and a wrong sign 180 deg.
test modulator-direct-1 {interpolated gain, admittance and supply current of code 40 against its own run} -body {
    set design [dict get [design_of $root] modulator]
    set folder [file join $root build xband tune modulator]
    set cellfile [file join $folder vector_modulator.spice]
    set modelfile [file join $folder spiral.inc]
    set partners [gomid::modulator::partners [dict get $design control] 64]
    set point [lindex [gomid::modulator::points $spec] 1]
    set interpolated [lindex [gomid::modulator::characterise $spec $design $cellfile $modelfile $partners 2 [list $point]] 0]
    set direct [lindex [gomid::modulator::direct $spec $design $cellfile $modelfile $partners {40 63} [list $point]] 0]
    set entry [lindex [dict get $interpolated codes] 40]
    set own [dict get $direct codes 40]
    set ratio [gomid::filter::cdiv [lindex [dict get $entry gain] 4] [lindex [dict get $own gain] 4]]
    set db [expr {20.0 * log10([gomid::filter::cabs $ratio])}]
    set deg [expr {[gomid::filter::carg $ratio] * 180.0 / acos(-1)}]
    set omega [expr {2.0 * acos(-1) * 10e9}]
    lassign [lindex [dict get $entry admittance] 4] g b
    lassign [lindex [dict get $own admittance] 4] ownG ownB
    set farad [expr {($b - $ownB) / $omega}]
    set siemens [expr {$g - $ownG}]
    set supply [expr {[dict get $entry idd] / [dict get $own idd] - 1.0}]
    lassign [lindex [dict get $interpolated bank_step] 4] stepG stepB
    lassign [lindex [dict get $direct bank_step] 4] ownStepG ownStepB
    set step [expr {($stepB - $ownStepB) / $omega}]
    puts [format "    code 40 at tt, 27 C, 10 GHz: gain %+.4f dB %+.3f deg, gate %+.3f fF %+.4f mS, supply %+.1e, bank unit %+.4f fF from its own run" \
        $db $deg [expr {$farad * 1e15}] [expr {$siemens * 1e3}] $supply [expr {$step * 1e15}]]
    list [expr {abs($db) < 0.02}] [expr {abs($deg) < 0.1}] [expr {abs($farad) < 0.1e-15}] [expr {abs($siemens) < 0.01e-3}] \
        [expr {abs($supply) < 1e-4}] [expr {abs($step) < 0.01e-15}]
} -result {1 1 1 1 1 1}

# The port model from ngspice on the schematic filter against the sizing's nodal model without wiring, which
# describes the same netlist: open-circuit output and the driving-point impedance of ip at tt, 27 C, 10 GHz
test modulator-ports-1 {the filter's port model by ngspice against the nodal model} -body {
    set design [design_of $root]
    set point [lindex [gomid::modulator::points $spec] 1]
    set ngspice [lindex [gomid::modulator::filter_ports $spec [list $point] [file join $root build xband cells quad_filter.spice] \
        [file join $root models spiral.inc]] 0 4]
    set plain [dict replace $design parasitics [gomid::filter::no_parasitics]]
    set nodal [lindex [gomid::modulator::filter_models $spec $plain [list $point]] 0 4]
    set open [lindex [dict get $ngspice open] 0]
    set hand [lindex [dict get $nodal open] 0]
    set z [lindex [dict get $ngspice impedance] 0 0]
    set zhand [lindex [dict get $nodal impedance] 0 0]
    set gain [expr {20.0 * log10([gomid::filter::cabs $open] / [gomid::filter::cabs $hand])}]
    set turn [gomid::measure::wrap [expr {([gomid::filter::carg $open] - [gomid::filter::carg $hand]) * 180.0 / acos(-1)}]]
    set zgain [expr {20.0 * log10([gomid::filter::cabs $z] / [gomid::filter::cabs $zhand])}]
    puts [format "    ip open circuit: %.3f dB and %.2f deg from the nodal model; ip impedance %.3f dB" $gain $turn $zgain]
    list [expr {abs($gain) < 0.1}] [expr {abs($turn) < 1.0}] [expr {abs($zgain) < 0.1}]
} -result {1 1 1}

# Codes

# With real gains proportional to the code and an ideal filter (VQ = j VI, no load), every state's codes are the
# nearest integers to 63 |cos| and 63 |sin| of k x 11.25 deg, with the signs of the quadrant
test modulator-codes-1 {codes of ideal paths are the rounded cosine and sine} -body {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        set gains [lrepeat 9 [list [expr {$code / 63.0}] 0.0]]
        lappend codes [dict create idd 1e-3 gain $gains admittance [lrepeat 9 {0.0 0.0}]]
    }
    set path [dict create corner tt temperature 27 codes $codes]
    set ideal [dict create open {{0.5 0.0} {0.0 0.5} {-0.5 0.0} {0.0 -0.5}} impedance [lrepeat 4 [lrepeat 4 {0.0 0.0}]]]
    lassign [gomid::modulator::choose_codes $spec [list $path] [list [lrepeat 9 $ideal]] 3] control errors
    set wrong {}
    foreach state $control k [lsearch -all $control *] {
        set angle [expr {$k * acos(-1) / 16.0}]
        set expected [dict create sign_i [expr {cos($angle) > -1e-9}] sign_q [expr {sin($angle) > -1e-9}] \
            dac_i [expr {round(63 * abs(cos($angle)))}] dac_q [expr {round(63 * abs(sin($angle)))}]]
        if {$state ne $expected} {
            lappend wrong $k $state
        }
    }
    set wrong
} -result {}

# Netlist

test modulator-netlist-1 {the built cell holds kit devices and its banks only, no m=, and its pins in order} -body {
    set path [file join $root build xband cells vector_modulator.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S+\s} $line] && ![regexp {\s(sg13_lv_nmos|rppd|inductor3|cap_cmim)\s|\scap_bank$} $line]} {
            lappend bad $line
        }
        if {[regexp -nocase {^[^*].*\sm\s*=} $line] || [regexp -nocase {^[rcldegfbvi]} $line]} {
            lappend bad $line
        }
    }
    regexp {\.subckt vector_modulator ([^\n]*)} $text -> pins
    list $bad [lrange $pins 0 14] [llength $pins]
} -result {{} {ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb} 35}

# Prediction against the states bench

# The sizing's figures at tt come from the path gains and the filter's port model; the states bench runs the
# schematic modulator behind the extracted filter. The rms phase errors must agree within 1 deg.
proc states_at_tt {root spec} {
    set channel [open [file join $root build xband benches states.sp]]
    set deck [gomid::flow::with_models specs/xband.tcl $spec tt [read $channel]]
    close $channel
    set result [gomid::ngspice::run [list [dict create name modulator/states_tt deck $deck]]]
    set folder [dict get $result modulator/states_tt folder]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec tclsh [file join $root benches states_post.tcl] 8e9 12e9 50]
    } finally {
        if {$saved eq ""} {
            unset ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
    return [gomid::ngspice::measures [makeFile $output states_tt.log]]
}

test modulator-predict-1 {predicted and simulated rms phase error at tt agree within 1 deg} -body {
    set predicted [dict get [design_of $root] modulator predicted tt]
    set simulated [states_at_tt $root $spec]
    puts [format "    tt: rms phase %.2f deg predicted, %.2f simulated; rms gain %.3f and %.3f dB; mean gain %.2f and %.2f dB; supply %.2f and %.2f mA" \
        [dict get $predicted rms_phase_error_deg] [dict get $simulated rms_phase_error_deg] \
        [dict get $predicted rms_gain_error_db] [dict get $simulated rms_gain_error_db] \
        [dict get $predicted mean_gain_10ghz_db] [dict get $simulated mean_gain_10ghz_db] \
        [dict get $predicted supply_current_ma] [dict get $simulated supply_current_ma]]
    expr {abs([dict get $predicted rms_phase_error_deg] - [dict get $simulated rms_phase_error_deg]) <= 1.0}
} -result 1

# The supply current is the same op in both, so it must agree to 0.1 mA; the mean gain within 1 dB
test modulator-predict-2 {predicted supply current and mean gain at tt against the states bench} -body {
    set predicted [dict get [design_of $root] modulator predicted tt]
    set simulated [states_at_tt $root $spec]
    list [expr {abs([dict get $predicted supply_current_ma] - [dict get $simulated supply_current_ma]) <= 0.1}] \
        [expr {abs([dict get $predicted mean_gain_10ghz_db] - [dict get $simulated mean_gain_10ghz_db]) <= 1.0}]
} -result {1 1}

gomid::ngspice::root $saved_root
cleanupTests
