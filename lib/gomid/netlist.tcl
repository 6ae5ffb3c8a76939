# Netlists and design files

package require json::write

namespace eval gomid::netlist {
    namespace export quad_filter filter_bench sizing_json write_file number

    variable ports {inp inn ip qp in qn bias_i bias_q vss}
    variable keepout 20.0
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
    set inputs {inp inp inn inn}
    set middle {a0 a1 a2 a3}
    set outputs {ip qp in qn}
    set lines [list \
        "* quad_filter: two-stage RC polyphase filter with shunt spirals" \
        "* Written by gomid netlist (lib/gomid/netlist.tcl) from $source. Do not edit." \
        ".subckt quad_filter [join $ports]"]
    foreach k {0 1 2 3} letter {A B C D} {
        set previous [expr {($k + 3) % 4}]
        lappend lines "XR1$letter [lindex $inputs $k] [lindex $middle $k] vss $res1"
        lappend lines "XC1$letter [lindex $middle $k] [lindex $inputs $previous] $cap1"
    }
    foreach k {0 1 2 3} letter {A B C D} {
        set previous [expr {($k + 3) % 4}]
        lappend lines "XR2$letter [lindex $middle $k] [lindex $outputs $k] vss $res2"
        lappend lines "XC2$letter [lindex $outputs $k] [lindex $middle $previous] $cap2"
    }
    lappend lines "XLI ip bias_i in vss $coil"
    lappend lines "XLQ qp bias_q qn vss $coil"
    lappend lines ".ends quad_filter"
    return "[join $lines \n]\n"
}

# The sizing as JSON for the layout and the extraction
proc gomid::netlist::sizing_json {sizing} {
    variable ports
    variable keepout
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
        keepout_um [format %.1f $keepout]]\n"
}

# The filter bench of a specification: band, port impedance and load from it
proc gomid::netlist::filter_bench {spec source} {
    lassign [dict get $spec band] low high
    set port [number [dict get $spec port_impedance]]
    set femto [number [expr {[dict get $spec filter_load] * 1e15}]]
    set load ${femto}f
    set lines [list \
        "* Filter bench: quad_filter from $port ohm per side, each output loaded with $femto fF" \
        "* Written by gomid netlist (lib/gomid/netlist.tcl) from $source. Do not edit." \
        ".param vbias = 0.6" \
        "" \
        "* Device under test" \
        "Xdut inp inn ip qp in qn bias bias 0 quad_filter" \
        "" \
        "* Differential source of 1 V EMF, $port ohm per side, at the bias level" \
        "Vsrcp srcp 0 dc {vbias} ac 0.5" \
        "Vsrcn srcn 0 dc {vbias} ac 0.5 180" \
        "Rsrcp srcp inp $port" \
        "Rsrcn srcn inn $port" \
        "" \
        "* Centre taps held at the pair gate bias" \
        "Vbias bias 0 dc {vbias}" \
        "" \
        "* Load per side until the modulator replaces it"]
    foreach node {ip qp in qn} {
        lappend lines "Cload$node $node 0 $load"
    }
    lappend lines \
        "" \
        ".control" \
        "ac lin 41 [number $low] [number $high]" \
        "let vi = v(ip) - v(in)" \
        "let vq = v(qp) - v(qn)" \
        "let vin = v(inp) - v(inn)" \
        "* ngspice counts a source's current from its positive node through the source to its negative" \
        "* node, so the current that Vsrcp drives through Rsrcp into inp is -i(vsrcp)" \
        "let iin = -i(vsrcp)" \
        "let vs = v(srcp) - v(srcn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata filter_ac.txt vi vq vin iin vs" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}
