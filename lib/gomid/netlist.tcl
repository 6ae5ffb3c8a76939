# Netlists and design files

package require json::write

namespace eval gomid::netlist {
    namespace export quad_filter sizing_json spiral_json write_file number

    variable ports {inp inn ip qp in qn bias_i bias_q vss}
    variable keepout 20.0

    # Each spiral across an output pair, its centre tap on the bias line
    variable spirals {XLI ip bias_i in XLQ qp bias_q qn}

    # Middle net k between the stages, fed from input k, and the output it drives
    variable inputs {inp inp inn inn}
    variable middles {a0 a1 a2 a3}
    variable outputs {ip qp in qn}
}

# Write a file only when its text changes, so make sees no false updates
proc gomid::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    if {[file exists $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return $path
        }
    }
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
    return $path
}

proc gomid::netlist::um {value} {
    return [format %gu [format %.3f $value]]
}

# A value in engineering form, a mantissa to 12 digits and an exponent in steps of three (12e9, 130e-15)
proc gomid::netlist::number {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {3 * int(floor(log10(abs($value)) / 3.0))}]
    set mantissa [format %.12g [expr {$value / pow(10, $exponent)}]]
    if {$exponent == 0} {
        return $mantissa
    }
    return ${mantissa}e$exponent
}

# The filter: stage 1 from the differential input, stage 2, and a spiral across each output pair
proc gomid::netlist::quad_filter {sizing source} {
    variable ports
    variable spirals
    variable inputs
    variable middles
    variable outputs
    set r1 [dict get $sizing stage1 r]
    set c1 [dict get $sizing stage1 c]
    set r2 [dict get $sizing stage2 r]
    set c2 [dict get $sizing stage2 c]
    set spiral [dict get $sizing spiral]
    set res1 "rppd w=[um [dict get $r1 w_um]] l=[um [dict get $r1 l_um]] b=0"
    set res2 "rppd w=[um [dict get $r2 w_um]] l=[um [dict get $r2 l_um]] b=0"
    set cap1 "cap_cmim w=[um [dict get $c1 w_um]] l=[um [dict get $c1 l_um]]"
    set cap2 "cap_cmim w=[um [dict get $c2 w_um]] l=[um [dict get $c2 l_um]]"
    set coil "inductor3 w=[um [dict get $spiral w]] s=[um [dict get $spiral s]] d=[um [dict get $spiral d]] nr_r=[dict get $spiral nr_r]"

    # Phase k of a stage takes R from input k and C from input k-1; the input drives phases 0 and 1
    # from inp and phases 2 and 3 from inn. The cmim top plate (first pin) faces the stage output.
    set lines [list \
        "* quad_filter: two-stage RC polyphase filter with shunt spirals" \
        "* Written by gomid netlist (lib/gomid/netlist.tcl) from $source. Do not edit." \
        ".subckt quad_filter [join $ports]"]
    foreach k {0 1 2 3} letter {A B C D} {
        set previous [expr {($k + 3) % 4}]
        lappend lines "XR1$letter [lindex $inputs $k] [lindex $middles $k] vss $res1"
        lappend lines "XC1$letter [lindex $middles $k] [lindex $inputs $previous] $cap1"
    }
    foreach k {0 1 2 3} letter {A B C D} {
        set previous [expr {($k + 3) % 4}]
        lappend lines "XR2$letter [lindex $middles $k] [lindex $outputs $k] vss $res2"
        lappend lines "XC2$letter [lindex $outputs $k] [lindex $middles $previous] $cap2"
    }
    foreach {name a tap b} $spirals {
        lappend lines "$name $a $tap $b vss $coil"
    }
    lappend lines ".ends quad_filter"
    return "[join $lines \n]\n"
}

# One spiral of a cell as the extraction takes it: instance, nets, geometry and the capacitance at its ends and tap
proc gomid::netlist::spiral_json {name a tap b spiral} {
    return [json::write object \
        name [json::write string $name] \
        a [json::write string $a] \
        tap [json::write string $tap] \
        b [json::write string $b] \
        w_um [format %.3f [dict get $spiral w]] \
        s_um [format %.3f [dict get $spiral s]] \
        d_um [format %.3f [dict get $spiral d]] \
        nr_r [dict get $spiral nr_r] \
        c_end_fF [format %.3f [expr {[dict get $spiral c_end] * 1e15}]] \
        c_tap_fF [format %.3f [expr {[dict get $spiral c_tap] * 1e15}]]]
}

# The sizing as JSON for the layout and the extraction, which reads cell, ports, devices, spirals and
# quad_filter_middles
proc gomid::netlist::sizing_json {sizing} {
    variable ports
    variable keepout
    variable spirals
    variable inputs
    variable middles
    variable outputs
    set stages {}
    foreach stage {stage1 stage2} {
        set r [dict get $sizing $stage r]
        set c [dict get $sizing $stage c]
        lappend stages $stage [json::write object \
            r [json::write object \
                w_um [format %.3f [dict get $r w_um]] \
                l_um [format %.3f [dict get $r l_um]] \
                ohm [format %.3f [dict get $r ohm]]] \
            c [json::write object \
                w_um [format %.3f [dict get $c w_um]] \
                l_um [format %.3f [dict get $c l_um]] \
                fF [format %.3f [expr {[dict get $c farad] * 1e15}]]]]
    }
    set spiral [dict get $sizing spiral]
    set quoted {}
    foreach port $ports {
        lappend quoted [json::write string $port]
    }
    set coils {}
    foreach {name a tap b} $spirals {
        lappend coils [spiral_json $name $a $tap $b $spiral]
    }
    set named {}
    foreach output $outputs middle $middles {
        lappend named $output [json::write string $middle]
    }
    set fed {}
    foreach input [lsort -unique $inputs] {
        lappend fed [json::write string $input]
    }

    # Magic finds the eight rppd and eight cmim of the two stages
    set devices [expr {2 * 2 * [llength $middles]}]
    json::write indented true
    return "[json::write object \
        cell [json::write string quad_filter] \
        ports [json::write array {*}$quoted] \
        {*}$stages \
        spiral [json::write object \
            model [json::write string inductor3] \
            w_um [format %.3f [dict get $spiral w]] \
            s_um [format %.3f [dict get $spiral s]] \
            d_um [format %.3f [dict get $spiral d]] \
            nr_r [dict get $spiral nr_r] \
            nh [format %.4f [expr {[dict get $spiral inductance] * 1e9}]] \
            c_end_fF [format %.3f [expr {[dict get $spiral c_end] * 1e15}]] \
            c_tap_fF [format %.3f [expr {[dict get $spiral c_tap] * 1e15}]]] \
        keepout_um [format %.1f $keepout] \
        devices $devices \
        spirals [json::write array {*}$coils] \
        quad_filter_middles [json::write object \
            outputs [json::write object {*}$named] \
            inputs [json::write array {*}$fed]]]\n"
}
