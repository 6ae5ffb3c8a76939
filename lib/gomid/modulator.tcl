# Vector modulator

namespace eval gomid::modulator {
    namespace export netlist pins points characterise filter_ports choose_codes choose_reference predict \
        headroom cell_text size describe bench_design control_text read_control

    # Pins of the cell, the DAC bits appended per path
    variable ports {ip in qp qn outp outn vdd vss vcm iref irep sign_i sign_ib sign_q sign_qb}

    # Finger width of every transistor (um), as the gm/ID tables are drawn, but the DAC switches, whose drains
    # all land on the tail's wiring, each finger a node of the extraction's resistance network
    variable finger 2.5
    variable switch_finger 10.0

    # Least margin of VDS over VDSAT (V) of every device that carries current
    variable margin 0.05

    # A device under this current (A), or under 1 % of its own largest, is off; a switch that is on is judged
    # by its drop (V)
    variable off_current 1e-6
    variable switch_drop 0.03

    # Least tail node (V) of a path with current, and the largest VDSAT (V) of a DAC source at ss and the coldest
    # temperature
    variable tail_floor 0.12
    variable dac_limit 0.1

    # Return loss (dB) that the output's rppd brings the node to at the centre frequency
    variable output_return_loss 7.0

    # Nets whose wiring resistance the own extraction keeps: the gates, and the tails, whose wiring degenerates
    # the pairs. Every net keeps its capacitance. Each finger on a resistive net is a device of its own in the
    # extracted deck, and the benches on it must fit the sign-off's time.
    variable resistive_nets {ip in qp qn ti tq}

    # Points of the path characterisation and the states figures (Hz)
    variable points {8e9 8.5e9 9e9 9.5e9 10e9 10.5e9 11e9 11.5e9 12e9}

    # DAC codes whose path the characterisation simulates (6 bits): every code to 4, then gaps that grow by about
    # a code a step, because the gain bends most at low current
    variable sampled {0 1 2 3 4 6 9 13 18 25 33 42 52 63}

    # Q codes (6 bits) at which the I path at full code gives the load that the partner puts on the output
    variable loads {2 4 9 18 33 63}
}

proc gomid::modulator::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID MODULATOR $what] $message
}

proc gomid::modulator::pins {bits {banks 0}} {
    variable ports
    set pins $ports
    foreach path {i q} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend pins dac_$path$bit
        }
    }
    if {$banks} {
        lappend pins {*}[gomid::banks::pins]
    }
    return $pins
}

proc gomid::modulator::banked {sizing} {
    return [dict exists $sizing bank]
}

# Kit transistor and resistor cards
proc gomid::modulator::Mos {name d g s b device} {
    dict with device {}
    return "$name $d $g $s $b sg13_lv_nmos w=[gomid::netlist::um $w] l=[gomid::netlist::um $l] ng=$ng"
}

proc gomid::modulator::Rppd {name a b resistor {bulk vss}} {
    dict with resistor {}
    return "$name $a $b $bulk rppd w=[gomid::netlist::um $w] l=[gomid::netlist::um $l] b=0"
}

# A device of count fingers of the finger width at length l
proc gomid::modulator::device {fingers l {width ""}} {
    variable finger
    if {$width eq ""} {
        set width $finger
    }
    return [dict create w [expr {$fingers * $width}] l $l ng $fingers]
}

# The cell: I and Q pairs on binary DAC tails, sign cascodes, spiral load with rppd, DAC reference and replica
proc gomid::modulator::netlist {sizing source} {
    set bits [dict get $sizing dac bits]
    set lines [list \
        "* vector_modulator: I and Q pairs on binary DAC tails, sign-select cascodes, spiral load" \
        "* Written by gomid netlist (lib/gomid/modulator.tcl) from $source. Do not edit." \
        ".subckt vector_modulator [join [pins $bits [banked $sizing]]]"]
    set pair [dict get $sizing pair]
    set cascode [dict get $sizing cascode]
    set unit [dict get $sizing dac unit]
    set switch [dict get $sizing dac switch]
    foreach path {i q} letter {I Q} {
        set p [expr {$path eq "i" ? "ip" : "qp"}]
        set n [expr {$path eq "i" ? "in" : "qn"}]
        if {[banked $sizing]} {
            lappend lines "* $letter bank at the pair gates"
            lappend lines "XB$letter $p $n [join [lsearch -all -inline [gomid::banks::pins] bank_${path}b*]] vss cap_bank"
        }
        lappend lines "* $letter pair, drains d${path}p and d${path}n, tail t$path"
        lappend lines [Mos XP${letter}P d${path}p $p t$path vss $pair]
        lappend lines [Mos XP${letter}N d${path}n $n t$path vss $pair]
        if {[dict exists $sizing neutraliser]} {
            set side [gomid::netlist::um [dict get $sizing neutraliser w]]
            # the top plate first, as the kit's cmim takes its nodes; the layout puts the gate on the Metal5 plate
            lappend lines "* $letter neutralisers, each gate to the other side's drain"
            lappend lines "XN${letter}P d${path}n $p cap_cmim w=$side l=$side"
            lappend lines "XN${letter}N d${path}p $n cap_cmim w=$side l=$side"
        }

        # Sign 1 sends the p drain to outn, so the path does not invert; sign 0 crosses the pair
        lappend lines "* $letter sign cascodes, straight on sign_$path and crossed on sign_${path}b"
        lappend lines [Mos XC${letter}SP outn sign_$path d${path}p vss $cascode]
        lappend lines [Mos XC${letter}SN outp sign_$path d${path}n vss $cascode]
        lappend lines [Mos XC${letter}XP outp sign_${path}b d${path}p vss $cascode]
        lappend lines [Mos XC${letter}XN outn sign_${path}b d${path}n vss $cascode]

        lappend lines "* $letter DAC, bit k a switch over 2^k unit sources on the reference"
        for {set bit 0} {$bit < $bits} {incr bit} {
            set weight [expr {1 << $bit}]
            set cell [dict create w [expr {[dict get $unit w] * $weight}] l [dict get $unit l] ng [expr {[dict get $unit ng] * $weight}]]
            set gate [dict create w [expr {[dict get $switch w] * $weight}] l [dict get $switch l] ng [expr {[dict get $switch ng] * $weight}]]
            lappend lines [Mos XS$letter$bit t$path dac_$path$bit u$path$bit vss $gate]
            lappend lines [Mos XD$letter$bit u$path$bit gdac vss vss $cell]
        }
    }

    # The reference copies one DAC branch: a pair-density device on vcm over an on switch over the unit, so its
    # VDS tracks the tails'. A follower drives the gate line, because a plain diode at ff and 125 C sits within
    # 50 mV of its VDSAT.
    lappend lines "* DAC reference on iref: pair replica, switch and unit, gate line gdac from a follower on rppd"
    lappend lines [Mos XRC iref vcm rc vss [dict get $sizing reference cascode]]
    lappend lines [Mos XRS rc vdd rs vss [dict get $sizing reference switch]]
    lappend lines [Mos XREF rs gdac vss vss [dict get $sizing reference unit]]
    lappend lines [Mos XFOL vdd iref gdac vss [dict get $sizing reference follower]]
    lappend lines [Rppd XRFOL gdac vss [dict get $sizing reference resistor]]
    lappend lines "* Replica of pair and tail, diode on irep over rppd; vcm through rppd to the filter's centre taps"
    lappend lines [Mos XREP irep irep rep vss [dict get $sizing replica device]]
    lappend lines [Rppd XRREP rep vss [dict get $sizing replica resistor]]
    lappend lines [Rppd XRISO irep vcm [dict get $sizing replica isolation]]

    set load [dict get $sizing load]
    if {![dict exists $load spiral]} {
        lappend lines ".ends vector_modulator"
        return "[join $lines \n]\n"
    }
    set coil [dict get $load spiral]
    lappend lines "* Output spiral, centre tap at vdd, and rppd to vdd for the match"
    lappend lines "XLOUT outp vdd outn vss inductor3 w=[gomid::netlist::um [dict get $coil w]] s=[gomid::netlist::um [dict get $coil s]] d=[gomid::netlist::um [dict get $coil d]] nr_r=[dict get $coil nr_r]"
    if {[dict exists $load resistor]} {
        lappend lines [Rppd XRLP outp vdd [dict get $load resistor]]
        lappend lines [Rppd XRLN outn vdd [dict get $load resistor]]
    }
    lappend lines ".ends vector_modulator"
    return "[join $lines \n]\n"
}

# Characterisation points: each process corner of the locked corners at every temperature, with that corner's
# supply and rppd and cmim sections
proc gomid::modulator::points {spec} {
    lassign [dict get $spec supply] low nominal high
    set points {}
    foreach {corner process section vdd} [list tt tt typ $nominal slow ss wcs $low fast ff bcs $high] {
        foreach temperature [dict get $spec temperature] {
            lappend points [dict create corner $corner process $process section $section vdd $vdd temperature $temperature]
        }
    }
    return $points
}

# Transistors of a sizing with their kind, for the headroom check
proc gomid::modulator::transistors {sizing} {
    set devices {}
    foreach letter {I Q} {
        lappend devices XP${letter}P pair XP${letter}N pair
        foreach tag {SP SN XP XN} {
            lappend devices XC$letter$tag cascode
        }
        for {set bit 0} {$bit < [dict get $sizing dac bits]} {incr bit} {
            lappend devices XS$letter$bit switch XD$letter$bit source
        }
    }
    lappend devices XRC reference XRS switch XREF reference XFOL follower XREP replica
    return $devices
}

# The modulator between ideal sources: supply, references, control pins, gates driven about vcm, outputs into the
# port impedance through ideal DC blocks. drive names the path whose gates carry 1 V of differential AC, and
# options are the deck's convergence options with the comment that gives their reason.
proc gomid::modulator::harness {spec sizing point cellfile modelfile drive {options ""}} {
    return [list {*}[Header $spec $point $cellfile $modelfile $options] {*}[Bench $spec $sizing $point $drive]]
}

# Title, corner sections, models, temperature and options of a characterisation deck
proc gomid::modulator::Header {spec point cellfile modelfile {options ""}} {
    if {$options eq ""} {
        set options [list \
            "* 1e12 ohm from every node to ground lets the operating point converge where an off branch leaves a" \
            "* node nearly floating; it moves the bank study's capacitances by under 1e-5" \
            ".options rshunt=1e12"]
    }
    dict with point {}
    return [list "* Modulator characterisation at $process, $section, $vdd V, $temperature C" \
        ".lib [gomid::spec::corner_lib $spec mos] mos_$process" \
        ".lib [gomid::spec::corner_lib $spec res] res_$section" \
        ".lib [gomid::spec::corner_lib $spec cap] cap_$section" \
        ".include $modelfile" \
        ".include $cellfile" \
        ".temp $temperature" \
        {*}$options]
}

# The sources and load around the cell. Without controls the DAC and bank pins are left as nodes of those names
# for the caller to drive.
proc gomid::modulator::Bench {spec sizing point drive {controls 1}} {
    set bits [dict get $sizing dac bits]
    set port [gomid::netlist::number [dict get $spec port_impedance]]
    set vdd [dict get $point vdd]
    set lines [list \
        "Vdd vdd 0 dc $vdd" \
        "Iref vdd iref dc [gomid::netlist::number [dict get $sizing iref]]" \
        "* Stand-in for the bias generator's replica current: a PTAT voltage over an rppd like the replica's" \
        "Bptat ptat 0 v = [gomid::netlist::number [dict get $sizing tail volts]] * (1 + [dict get $sizing tail tc] * (temper - 27))" \
        "Vsense ptat sense 0" \
        [Rppd XRptat sense 0 [dict get $sizing replica resistor] 0] \
        "Firep vdd irep Vsense 1"]
    foreach path {i q} {
        set p [expr {$path eq "i" ? "ip" : "qp"}]
        set n [expr {$path eq "i" ? "in" : "qn"}]
        if {$path eq $drive || $drive eq "both"} {
            lappend lines "V$p $p vcm dc 0 ac 0.5" "V$n $n vcm dc 0 ac 0.5 180"
        } else {
            lappend lines "V$p $p vcm dc 0" "V$n $n vcm dc 0"
        }
        lappend lines "Vsign_$path sign_$path 0 dc $vdd" "Vsign_${path}b sign_${path}b 0 dc 0"
        if {$controls} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend lines "Vdac_$path$bit dac_$path$bit 0 dc 0"
            }
        }
    }
    if {[banked $sizing] && $controls} {
        foreach pin [gomid::banks::pins] {
            lappend lines "V$pin $pin 0 dc $vdd"
        }
    }
    lappend lines "Cblockp outp loadp 1" "Cblockn outn loadn 1" "Rloadp loadp 0 $port" "Rloadn loadn 0 $port"
    lappend lines "Xdut [join [lreplace [pins $bits [banked $sizing]] 7 7 0]] vector_modulator"
    return $lines
}

# Control source settings of one state: sign bits and DAC codes
proc gomid::modulator::alters {bits vdd state} {
    set lines {}
    foreach path {i q} {
        set sign [dict get $state sign_$path]
        lappend lines "alter vsign_$path dc = [expr {$sign ? $vdd : 0}]" "alter vsign_${path}b dc = [expr {$sign ? 0 : $vdd}]"
        set code [dict get $state dac_$path]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "alter vdac_$path$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        # a bank bit of 1 drives its pin low
        if {[dict exists $state bank_$path]} {
            set units [dict get $state bank_$path]
            for {set bit 0} {$bit < $gomid::banks::bits} {incr bit} {
                lappend lines "alter vbank_${path}b$bit dc = [expr {($units >> $bit) & 1 ? 0 : $vdd}]"
            }
        }
    }
    return $lines
}

# Path characterisation, one code after the other: the I path at each code, op with Q off for the supply current,
# then AC with the Q path at its partner code for the gain from the gates to the load and the admittance of one
# gate under differential drive. The partner's current changes the load that the I path sees at the output.
proc gomid::modulator::path_deck {spec sizing point cellfile modelfile partners codes} {
    variable points
    set bits [dict get $sizing dac bits]
    set vdd [dict get $point vdd]
    set lines [harness $spec $sizing $point $cellfile $modelfile i]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    foreach code $codes {
        lappend lines {*}[alters $bits $vdd [dict create sign_i 1 sign_q 1 dac_i $code dac_q 0]]
        lappend lines "op" "let idd$code = -i(vdd)" "print idd$code"
        lappend lines {*}[alters $bits $vdd [dict create sign_i 1 sign_q 1 dac_i $code dac_q [lindex $partners $code]]]
        lappend lines "ac lin [llength $points] [gomid::netlist::number [lindex $points 0]] [gomid::netlist::number [lindex $points end]]"
        lappend lines "let vo = v(loadp) - v(loadn)" "let vg = v(ip) - v(in)" "let ig = -i(vip)" "let vp = v(ip)"
        lappend lines "wrdata path.txt vo vg ig vp"
    }

    # The I bank's gate admittance with every unit off, then on, at full code
    if {[banked $sizing]} {
        set full [expr {(1 << $bits) - 1}]
        foreach units [list 0 [expr {(1 << $gomid::banks::bits) - 1}]] {
            lappend lines {*}[alters $bits $vdd [dict create sign_i 1 sign_q 1 dac_i $full dac_q [lindex $partners $full] bank_i $units bank_q 0]]
            lappend lines "ac lin [llength $points] [gomid::netlist::number [lindex $points 0]] [gomid::netlist::number [lindex $points end]]"
            lappend lines "let ig = -i(vip)" "let vp = v(ip)" "wrdata bank.txt ig vp"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Headroom: every state of a control table at every temperature and supply, printing VDS, VDSAT and ID of each
# transistor
proc gomid::modulator::headroom_deck {spec sizing point cellfile modelfile control} {
    set bits [dict get $sizing dac bits]
    # Operating points alone, with a smaller gmin and without the other decks' rshunt, under which some points of
    # tests/cases/spec/nine_to_eleven.tcl failed every stepping method (fs, 27 C, 1.14 V, state 14); on the default
    # specification the two set-ups agree within 40 uV at every node and device of tt and fs
    set lines [harness $spec $sizing $point $cellfile $modelfile none [list ".options gmin=1e-15"]]
    # The cells inline without their cap_cmim, which carry no direct current: the kit's card puts 55 mohm in series
    # with each, and its 18 S beside the gmin of 1e-15 S spans more than a double's precision, under which one point
    # of the default specification's neutralised cell failed every stepping method (sf, 125 C, 1.20 V, state 16)
    set at [lsearch -exact $lines ".include $cellfile"]
    if {$at < 0} {
        Fail headroom "the headroom deck has no '.include $cellfile' line to put the cells in place of"
    }
    if {[catch {open $cellfile} channel]} {
        Fail headroom "cannot read $cellfile: $channel"
    }
    set cells {}
    set dropped 0
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^X\S+\s+\S+\s+\S+\s+cap_cmim(\s|$)} $line]} {
            incr dropped
            continue
        }
        lappend cells $line
    }
    close $channel
    set lines [lreplace $lines $at $at "* $cellfile inline, without its $dropped cap_cmim" {*}$cells]
    lappend lines ".control"
    set names [dict keys [transistors $sizing]]
    foreach temperature [dict get $spec temperature] {
        lappend lines "option temp = $temperature"
        foreach vdd [dict get $spec supply] {
            lappend lines "alter vdd dc = $vdd"
            foreach state $control index [lsearch -all $control *] {
                lappend lines {*}[alters $bits $vdd $state]
                lappend lines "op" "echo point $temperature $vdd $index" "print v(xdut.ti) v(xdut.tq)"
                foreach name $names {
                    set base "@n.xdut.[string tolower $name].nsg13_lv_nmos"
                    lappend lines "print $base\[vds\] $base\[vdss\] $base\[ids\]"
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# A headroom log: for each {temperature supply state} the VDS, VDSAT and ID of every device and the tail
# node of each path
proc gomid::modulator::read_log {log} {
    if {![file readable $log]} {
        Fail headroom "headroom log $log is missing"
    }
    set channel [open $log]
    set points {}
    set tails {}
    set key ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^point (\S+) (\S+) (\d+)\s*$} $line -> temperature supply state]} {
            set key [list $temperature $supply $state]
            dict set points $key {}
            continue
        }
        if {[regexp {^@n\.xdut\.(\S+)\.nsg13_lv_nmos\[(vds|vdss|ids)\] = (\S+)} $line -> name what value]} {
            set target [list points $key [string toupper $name] $what]
        } elseif {[regexp {^v\(xdut\.t([iq])\) = (\S+)} $line -> path value]} {
            set target [list tails $key $path]
        } else {
            continue
        }
        # ngspice prints nan for a point that did not converge, which Tcl would take as a number
        if {$key eq "" || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $channel
            Fail headroom "headroom log $log: cannot read '$line'"
        }
        dict set [lindex $target 0] {*}[lrange $target 1 end] $value
    }
    close $channel
    if {![dict size $points]} {
        Fail headroom "headroom log $log holds no operating point"
    }
    return [dict create points $points tails $tails]
}

# Operating points of a headroom log: {temperature supply state} to {device {vds vdss ids}}
proc gomid::modulator::read_headroom {log} {
    return [dict get [read_log $log] points]
}

# Tail node of each path at every operating point of a headroom log: {temperature supply state} to {i V q V}
proc gomid::modulator::read_tails {log} {
    return [dict get [read_log $log] tails]
}

# The tail node of every path that carries current must stay at the floor or above
proc gomid::modulator::judge_tails {tails control corner} {
    variable tail_floor
    set failures {}
    set least Inf
    dict for {key values} $tails {
        lassign $key temperature supply state
        foreach path {i q} {
            if {[dict get [lindex $control $state] dac_$path] == 0} {
                continue
            }
            if {![dict exists $values $path]} {
                Fail headroom "no tail voltage of path $path at $corner, $temperature C, $supply V, state $state"
            }
            set volts [dict get $values $path]
            set least [expr {min($least, $volts)}]
            if {$volts < $tail_floor} {
                lappend failures [format "%s tail of path %s at %.0f mV at %s C, %s V, state %s (at least %.0f mV)" \
                    $corner $path [expr {$volts * 1e3}] $temperature $supply $state [expr {$tail_floor * 1e3}]]
            }
        }
    }
    if {$least == Inf} {
        Fail headroom "no tail voltage of a path with current at $corner"
    }
    return [dict create least $least failures $failures]
}

# Judge the operating points: a device that carries current must have VDS - VDSAT of at least the margin, and a
# switch that is on a drop of at most switch_drop. A DAC source must also show a VDSAT of dac_limit or less at the
# temperature given as cold, when the corner is ss. Returns the least margin, the greatest drop of a switch that
# is on, where each was found, and every failure.
proc gomid::modulator::judge_headroom {points kinds corner {cold ""}} {
    variable margin
    variable off_current
    variable switch_drop
    variable dac_limit
    set failures {}
    set least Inf
    set where ""
    set drop -Inf
    set dropWhere ""

    # A device under 1 % of its own largest current is off: an off switch leaks into the source below it
    set largest {}
    dict for {key devices} $points {
        dict for {name values} $devices {
            if {[dict exists $values ids]} {
                set before [expr {[dict exists $largest $name] ? [dict get $largest $name] : 0.0}]
                dict set largest $name [expr {max($before, abs([dict get $values ids]))}]
            }
        }
    }
    dict for {key devices} $points {
        lassign $key temperature supply state
        dict for {name kind} $kinds {
            if {![dict exists $devices $name vds] || ![dict exists $devices $name vdss] || ![dict exists $devices $name ids]} {
                Fail headroom "no operating point of $name at $corner, $temperature C, $supply V, state $state"
            }
            set vds [dict get $devices $name vds]
            set vdss [dict get $devices $name vdss]
            set ids [dict get $devices $name ids]
            if {abs($ids) < $off_current || abs($ids) < 0.01 * [dict get $largest $name]} {
                continue
            }
            if {$kind eq "switch"} {
                if {$vds > $drop} {
                    set drop $vds
                    set dropWhere [list $corner $name $temperature $supply $state]
                }
                if {$vds > $switch_drop} {
                    lappend failures [format "%s switch %s drops %.0f mV at %s C, %s V, state %s (at most %.0f mV)" \
                        $corner $name [expr {$vds * 1e3}] $temperature $supply $state [expr {$switch_drop * 1e3}]]
                }
                continue
            }
            if {$kind eq "source" && $corner eq "ss" && $temperature == $cold && $vdss > $dac_limit} {
                lappend failures [format "ss DAC source %s has VDSAT %.1f mV at %s C, %s V, state %s (at most %.0f mV)" \
                    $name [expr {$vdss * 1e3}] $temperature $supply $state [expr {$dac_limit * 1e3}]]
            }
            set slack [expr {$vds - $vdss}]
            if {$slack < $least} {
                set least $slack
                set where [list $corner $name $temperature $supply $state]
            }
            if {$slack < $margin} {
                lappend failures [format "%s %s %s has VDS %.0f mV against VDSAT %.0f mV at %s C, %s V, state %s (margin %.0f mV, at least %.0f)" \
                    $corner $kind $name [expr {$vds * 1e3}] [expr {$vdss * 1e3}] $temperature $supply $state \
                    [expr {$slack * 1e3}] [expr {$margin * 1e3}]]
            }
        }
    }
    return [dict create least $least where $where drop $drop drop_where $dropWhere failures $failures]
}

# Output node: the cell without its load, full code on the I path, outputs driven differentially at the supply.
# Control lines in operating run after an op at the same state, and those in probes after the AC run.
proc gomid::modulator::node_deck {spec sizing point cellfile modelfile frequency {operating {}} {probes {}}} {
    set bits [dict get $sizing dac bits]
    set vdd [dict get $point vdd]
    set lines [harness $spec $sizing $point $cellfile $modelfile none]
    set lines [lsearch -all -inline -not -regexp $lines {^(Cblock|Rload)}]
    lappend lines "Voutp outp 0 dc $vdd ac 0.5" "Voutn outn 0 dc $vdd ac 0.5 180"
    lappend lines ".control" {*}[alters $bits $vdd [dict create sign_i 1 sign_q 1 dac_i [expr {(1 << $bits) - 1}] dac_q 0]]
    if {[llength $operating]} {
        lappend lines "op" {*}$operating
    }
    lappend lines "ac lin 1 $frequency $frequency" \
        "let yout = -i(voutp) / 0.5" \
        "let out_farad = imag(yout) / (2 * pi * $frequency)" \
        "let out_siemens = real(yout)" \
        "print out_farad out_siemens" {*}$probes ".endc" ".end"
    return "[join $lines \n]\n"
}

# Pair gate-drain capacitance at the nominal point and full code, PSP's intrinsic cgd with the overlap, and the
# pair's VDS and VDSAT
proc gomid::modulator::neutraliser_deck {spec sizing point cellfile modelfile} {
    set bits [dict get $sizing dac bits]
    set vdd [dict get $point vdd]
    set device @n.xdut.xpip.nsg13_lv_nmos
    set lines [harness $spec $sizing $point $cellfile $modelfile none]
    lappend lines ".control" {*}[alters $bits $vdd [dict create sign_i 1 sign_q 1 dac_i [expr {(1 << $bits) - 1}] dac_q 0]]
    lappend lines "op" "let pair_cgd = $device\[cgd\] + $device\[cgdol\]" "let pair_vds = $device\[vds\]" \
        "let pair_vdsat = $device\[vdss\]" "print pair_cgd pair_vds pair_vdsat" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Neutralisers of the pair's gate-drain capacitance: a square cmim from each gate to the other side's drain, so the
# drain's swing no longer reaches the gate through Cgd. The pair's input conductance then no longer follows its
# current, and neither does the Miller part of its capacitance. The overlap of a 60-finger pair is about 10 % under
# what the tables' 4-finger device gives, so the capacitance comes from an operating point of the cell.
proc gomid::modulator::neutraliser {spec sizing point cellfile modelfile name {scale 1.0}} {
    if {![string is double -strict $scale] || $scale <= 0} {
        Fail neutraliser "neutraliser: scale '$scale' is not a positive number"
    }
    variable margin
    set result [gomid::ngspice::run [list [dict create name $name measures {pair_cgd pair_vds pair_vdsat} \
        deck [neutraliser_deck $spec $sizing $point $cellfile $modelfile]]]]
    set measured [dict get $result $name measures]

    # An unloaded cell leaves the pair's drains low and its Cgd that of a triode device
    if {[dict get $measured pair_vds] < [dict get $measured pair_vdsat] + $margin} {
        Fail neutraliser [format "neutraliser: the pair's VDS of %.3f V is not %.0f mV above its VDSAT of %.3f V in %s" \
            [dict get $measured pair_vds] [expr {$margin * 1e3}] [dict get $measured pair_vdsat] $cellfile]
    }
    set cgd [dict get $measured pair_cgd]
    set area [gomid::filter::lib_param [gomid::spec::corner_lib $spec cap] cap_typ cap_carea]
    set side [gomid::filter::capacitor_side [expr {$cgd * $scale}] $area]
    return [dict create w $side l $side farad [gomid::filter::capacitor_value $side $area] cgd $cgd scale $scale]
}

# Blocks of an appended wrdata table: for each block the rows of frequency and the complex vectors in order
proc gomid::modulator::read_blocks {path names} {
    lassign [gomid::measure::read_blocks $path] header blocks
    set expected [list frequency {*}[concat {*}[lmap name $names {list $name $name}]]]
    if {$header ne $expected} {
        Fail table "table $path: header '$header' is not frequency and $names"
    }
    set result {}
    foreach block $blocks {
        set rows {}
        foreach row $block {
            set entry [list [lindex $row 0]]
            foreach {re im} [lrange $row 1 end] {
                lappend entry [list $re $im]
            }
            lappend rows $entry
        }
        lappend result $rows
    }
    return $result
}

# Spiral across the outputs, centre tap at vdd, resonating the node at the centre frequency, and the rppd per side
# that brings the node's resistance to the port impedance
proc gomid::modulator::load_for {spec farad siemens centre} {
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $centre}]
    set own 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set target [expr {2.0 / ($omega * $omega * ($farad + $own))}]
        set geometry [gomid::spiral::solve_geometry $target]
        dict with geometry {
            set own [expr {[gomid::spiral::capacitance $w $s $d $nr_r] / 4.0}]
        }
    }
    lassign [dict get $spec spiral_q] q qfreq qtemp
    set inductance [dict get $geometry inductance]
    set series [expr {[gomid::spiral::series_r $inductance $q $qfreq] / (1.0 + $gomid::spiral::metal_tc * ($qtemp - 27.0))}]
    dict set geometry c_end $own
    dict set geometry c_tap [expr {2.0 * $own}]
    dict set geometry r_series $series
    dict set geometry resonance [expr {sqrt(2.0 / ($inductance * ($farad + $own))) / (2.0 * $pi)}]

    # Half the spiral to the tap, as a parallel resistance at the centre
    set reactance [expr {$omega * $inductance / 2.0}]
    set half [expr {$series / 2.0}]
    set parallel [expr {($reactance * $reactance + $half * $half) / $half}]
    set load [dict create spiral $geometry node_farad $farad node_siemens $siemens spiral_parallel $parallel]
    # Match only as far as the return loss asks, so the rest of the node's resistance goes to gain
    set port [dict get $spec port_impedance]
    variable output_return_loss
    set reflection [expr {pow(10.0, -$output_return_loss / 20.0)}]
    set target [expr {$port * (1.0 + $reflection) / (1.0 - $reflection)}]
    set needed [expr {1.0 / $target - 1.0 / $parallel - $siemens}]
    if {$needed > 1.0 / 5000.0} {
        set sheet [gomid::filter::lib_param [gomid::spec::corner_lib $spec res] res_typ rsh_rppd]
        set ohm [expr {1.0 / $needed}]
        set width 4.0
        set length [gomid::filter::resistor_length $ohm $width $sheet]
        dict set load resistor [dict create w $width l $length]
        dict set load ohm [gomid::filter::resistor_value $width $length $sheet]
    }
    return $load
}

# Path gains: for each characterisation point the supply current of every code and, for every code and
# frequency, the complex gain from the gates to the load and the admittance of one gate. One run a corner holds
# copies of the harness at the sampled codes, and each other code is interpolated at its own tail current.
proc gomid::modulator::characterise {spec sizing cellfile modelfile {partners {}} {pass 1} {only ""}} {
    set codes [expr {1 << [dict get $sizing dac bits]}]
    set chosen [expr {$only eq "" ? [points $spec] : $only}]
    if {![llength $partners]} {
        set partners [lrepeat $codes 0]
    }
    set copies [copies $sizing $partners]

    # One job a corner, its temperatures in the order of the points
    set corners {}
    foreach point $chosen {
        dict lappend corners [dict get $point corner] $point
    }
    set jobs {}
    dict for {corner group} $corners {
        lappend jobs [dict create name modulator/path${pass}_$corner \
            deck [copies_deck $spec $sizing $group $cellfile $modelfile $copies] \
            files [dict create ladder.cir [ladder_deck $spec $sizing [lindex $group 0] $cellfile $modelfile]]]
    }
    set results [gomid::ngspice::run $jobs]

    set paths {}
    dict for {corner group} $corners {
        set folder [dict get $results modulator/path${pass}_$corner folder]
        set found [read_copies $folder [llength $group] $copies $codes]
        foreach point $group sample $found {
            lappend paths [dict merge $point [interpolate $sample $copies $partners]]
        }
    }
    return $paths
}

# The copies of a characterisation: the I path at every sampled code with Q at its partner; with partners, the I
# path at full code with Q off and at each load code; with banks, the I path at full code with every I bank unit on
proc gomid::modulator::copies {sizing partners} {
    variable loads
    set codes [expr {1 << [dict get $sizing dac bits]}]
    set full [expr {$codes - 1}]
    set copies {}
    foreach code [sampled_codes $codes] {
        lappend copies [dict create kind path dac_i $code dac_q [lindex $partners $code] bank_i 0]
    }
    if {[tcl::mathfunc::max {*}$partners] > 0} {
        foreach code [lsort -integer -unique [concat 0 [lmap code $loads {expr {round($code * $full / 63.0)}}]]] {
            lappend copies [dict create kind load dac_i $full dac_q $code bank_i 0]
        }
    }
    if {[banked $sizing]} {
        lappend copies [dict create kind bank dac_i $full dac_q [lindex $partners $full] bank_i [expr {(1 << $gomid::banks::bits) - 1}]]
    }
    return $copies
}

# The sampled codes for a DAC of count codes, the 6-bit list scaled, or every code of a small DAC
proc gomid::modulator::sampled_codes {count} {
    variable sampled
    if {$count <= [llength $sampled]} {
        return [lsearch -all [lrepeat $count 0] *]
    }
    set top [lindex $sampled end]
    return [lsort -integer -unique [concat 1 [lmap code $sampled {expr {round($code * ($count - 1) / double($top))}}]]]
}

# Copies deck of one corner: each copy is the harness in a subcircuit of its own, its DAC and bank pins on the
# supply or ground. Each temperature runs one AC sweep, and then the ladder circuit sweeps the I code for the
# tail and supply current of every code.
proc gomid::modulator::copies_deck {spec sizing group cellfile modelfile copies} {
    variable points
    set bits [dict get $sizing dac bits]
    set vdd [dict get [lindex $group 0] vdd]
    set temperatures [join [lmap point $group {dict get $point temperature}] ", "]
    set lines [lreplace [Header $spec [lindex $group 0] $cellfile $modelfile] 0 0 \
        "* Path copies at [dict get [lindex $group 0] process], [dict get [lindex $group 0] section], $vdd V, $temperatures C"]
    set pins {}
    foreach path {i q} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend pins dac_$path$bit
        }
    }
    if {[banked $sizing]} {
        lappend pins {*}[gomid::banks::pins]
    }
    lappend lines ".subckt path_copy [join $pins]" {*}[Bench $spec $sizing [lindex $group 0] i 0] ".ends path_copy"
    lappend lines "Von on 0 dc $vdd"
    foreach copy $copies index [lsearch -all $copies *] {
        set nodes {}
        foreach path {i q} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend nodes [expr {([dict get $copy dac_$path] >> $bit) & 1 ? "on" : "0"}]
            }
        }
        # a bank bit of 1 drives its pin low
        if {[banked $sizing]} {
            foreach path {i q} {
                set units [expr {$path eq "i" ? [dict get $copy bank_i] : 0}]
                for {set bit 0} {$bit < $gomid::banks::bits} {incr bit} {
                    lappend nodes [expr {($units >> $bit) & 1 ? "0" : "on"}]
                }
            }
        }
        lappend lines "Xc$index [join $nodes] path_copy"
    }

    set sweep "ac lin [llength $points] [gomid::netlist::number [lindex $points 0]] [gomid::netlist::number [lindex $points end]]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    foreach point $group {
        lappend lines "option temp = [dict get $point temperature]" $sweep
        foreach index [lsearch -all $copies *] {
            lappend lines "let vo = v(xc$index.loadp) - v(xc$index.loadn)" "let vg = v(xc$index.ip) - v(xc$index.in)" \
                "let ig = -i(v.xc$index.vip)" "let vp = v(xc$index.ip)" "wrdata path.txt vo vg ig vp"
        }
    }

    # The ladder: every I code from one DC sweep, each step starting from the last
    set full [expr {(1 << $bits) - 1}]
    set pair "@n.xdut.xpi%s.nsg13_lv_nmos\[ids\]"
    lappend lines "source ladder.cir" "save [format $pair p] [format $pair n] vdd#branch"
    foreach point $group {
        lappend lines "option temp = [dict get $point temperature]" "dc vcode 0 $full 1" \
            "let ti = [format $pair p] + [format $pair n]" "let idd = -i(vdd)" "wrdata ladder.txt ti idd"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The ladder: the harness with the I DAC's bits decoded from the voltage on vcode, Q off and the banks off
proc gomid::modulator::ladder_deck {spec sizing point cellfile modelfile} {
    set bits [dict get $sizing dac bits]
    set vdd [dict get $point vdd]
    dict with point {}
    set lines [lreplace [Header $spec $point $cellfile $modelfile] 0 0 "* Code ladder at $process, $section, $vdd V"]
    # A step of the sweep starts from the last code's solution and stops after few iterations. At the default
    # reltol an odd code's tail current came out up to 0.6 % off its own op, at 1e-5 within 2e-5.
    lappend lines ".options reltol=1e-5"
    lappend lines {*}[Bench $spec $sizing $point none 0] "Vcode code 0 dc 0"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        lappend lines "Bdac_i$bit dac_i$bit 0 v = $vdd * (floor((v(code) + 0.5) / $low) - 2 * floor((v(code) + 0.5) / $high))" \
            "Vdac_q$bit dac_q$bit 0 dc 0"
    }
    if {[banked $sizing]} {
        foreach pin [gomid::banks::pins] {
            lappend lines "V$pin $pin 0 dc $vdd"
        }
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# What a copies run found at each of its points: per copy the gain and admittance at every frequency, and per
# code the ladder's tail and supply current
proc gomid::modulator::read_copies {folder count copies codes} {
    variable points
    set blocks [read_blocks [file join $folder path.txt] {vo vg ig vp}]
    if {[llength $blocks] != $count * [llength $copies]} {
        Fail table "$folder/path.txt holds [llength $blocks] sweeps, not [expr {$count * [llength $copies]}]"
    }
    set ladders [read_ladder [file join $folder ladder.txt] $codes]
    if {[llength $ladders] != $count} {
        Fail table "$folder/ladder.txt holds [llength $ladders] sweeps, not $count"
    }
    set found {}
    for {set step 0} {$step < $count} {incr step} {
        set measured {}
        foreach copy $copies index [lsearch -all $copies *] {
            set entry $copy
            set rows [lindex $blocks [expr {$step * [llength $copies] + $index}]]
            if {[llength $rows] != [llength $points]} {
                Fail table "$folder/path.txt sweep [expr {$step * [llength $copies] + $index}] has [llength $rows] frequencies, not [llength $points]"
            }
            set gains {}
            set admittances {}
            foreach row $rows {
                lassign $row f vo vg ig vp
                lappend gains [gomid::filter::cdiv $vo $vg]
                lappend admittances [gomid::filter::cdiv $ig $vp]
            }
            dict set entry gain $gains
            dict set entry admittance $admittances
            lappend measured $entry
        }
        lappend found [dict create copies $measured ladder [lindex $ladders $step]]
    }
    return $found
}

# A ladder table: per sweep the rows of code, tail current and supply current, every code once and in order
proc gomid::modulator::read_ladder {path codes} {
    if {![file readable $path]} {
        Fail table "ladder table $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sweeps {}
    set rows {}
    foreach line $lines number [lsearch -all $lines *] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$fields eq {v-sweep ti idd}} {
            if {[llength $rows]} {
                lappend sweeps $rows
            }
            set rows {}
            continue
        }
        if {[llength $fields] != 3 || [llength [lsearch -all -not -regexp $fields {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$}]]} {
            Fail table "ladder table $path line [expr {$number + 1}] is not a code, a tail current and a supply current"
        }
        lassign $fields code tail supply
        if {abs($code - [llength $rows]) > 1e-6} {
            Fail table "ladder table $path line [expr {$number + 1}] is at code $code, not [llength $rows]"
        }
        lappend rows [list $tail $supply]
    }
    if {[llength $rows]} {
        lappend sweeps $rows
    }
    foreach rows $sweeps {
        if {[llength $rows] != $codes} {
            Fail table "ladder table $path holds a sweep of [llength $rows] codes, not $codes"
        }
    }
    return $sweeps
}

# Every code of one point from its copies: the sampled codes as simulated, the others by the monotone cubic in
# tail current through the sampled codes, the gain by its log magnitude and phase and the admittance by its parts.
# The partner's current changes the load at the output, so with load copies the gain of each sampled code is
# divided by the load of its own partner before the cubic and multiplied by that of the code's partner after it.
# With a bank copy the admittance of one bank unit is the bank's all on less all off over the count.
proc gomid::modulator::interpolate {found copies partners} {
    variable points
    set ladder [dict get $found ladder]
    set measured [dict get $found copies]
    set paths [Kind $measured path]
    set full [expr {[llength $ladder] - 1}]
    set tails [lmap row $ladder {lindex $row 0}]

    # Sampled codes by the ladder's tail current, which must rise with the code
    set currents [lmap entry $paths {lindex $tails [dict get $entry dac_i]}]
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        if {!($high > $low)} {
            Fail table "tail currents of the sampled codes do not rise: [join $currents {, }]"
        }
    }
    set byCode {}
    foreach entry $paths {
        dict set byCode [dict get $entry dac_i] $entry
    }
    set load [Load [Kind $measured load] $tails]

    # The gain without code 0, whose tail carries leakage alone; phases unwrapped along the codes
    set gains {}
    set admittances {}
    foreach index [lsearch -all $points *] {
        set magnitudes {}
        set phases {}
        set previous ""
        foreach entry [lrange $paths 1 end] {
            set value [gomid::filter::cdiv [lindex [dict get $entry gain] $index] [Loaded $load $index [lindex $tails [dict get $entry dac_q]]]]
            lappend magnitudes [expr {log([gomid::filter::cabs $value])}]
            set phase [gomid::filter::carg $value]
            if {$previous ne ""} {
                set phase [expr {$phase - 2.0 * acos(-1) * round(($phase - $previous) / (2.0 * acos(-1)))}]
            }
            lappend phases $phase
            set previous $phase
        }
        lappend gains [list [Monotone [lrange $currents 1 end] $magnitudes] [Monotone [lrange $currents 1 end] $phases]]
        set parts [lmap entry $paths {lindex [dict get $entry admittance] $index}]
        lappend admittances [list [Monotone $currents [lmap part $parts {lindex $part 0}]] \
            [Monotone $currents [lmap part $parts {lindex $part 1}]]]
    }

    set entries {}
    foreach row $ladder code [lsearch -all $ladder *] {
        lassign $row tail supply
        if {[dict exists $byCode $code]} {
            set entry [dict get $byCode $code]
            set gain [dict get $entry gain]
            set admittance [dict get $entry admittance]
        } else {
            set partner [lindex $tails [lindex $partners $code]]
            set gain [lmap curves $gains index [lsearch -all $gains *] {
                gomid::filter::cmul [Polar [Evaluate [lindex $curves 0] $tail] [Evaluate [lindex $curves 1] $tail]] \
                    [Loaded $load $index $partner]
            }]
            set admittance [lmap curves $admittances {list [Evaluate [lindex $curves 0] $tail] [Evaluate [lindex $curves 1] $tail]}]
        }
        lappend entries [dict create idd $supply tail $tail gain $gain admittance $admittance]
    }
    set result [dict create codes $entries]

    set banks [Kind $measured bank]
    if {[llength $banks]} {
        set bank [lindex $banks 0]
        set count [dict get $bank bank_i]
        set off [dict get [dict get $byCode $full] admittance]
        dict set result bank_step [lmap on [dict get $bank admittance] plain $off {
            set difference [gomid::filter::csub $on $plain]
            list [expr {[lindex $difference 0] / $count}] [expr {[lindex $difference 1] / $count}]
        }]
    }
    return $result
}

# The load of the partner at each frequency: the gain at full I code with Q at each load code over that with Q
# off, as log magnitude and phase against the tail current of the Q code. Without load copies it is 1.
proc gomid::modulator::Load {copies tails} {
    if {![llength $copies]} {
        return {}
    }
    set copies [lsort -command {apply {{a b} {expr {[dict get $a dac_q] - [dict get $b dac_q]}}}} $copies]
    set plain [lindex $copies 0]
    if {[dict get $plain dac_q] != 0} {
        Fail table "no load copy with Q off"
    }
    set currents [lmap copy $copies {lindex $tails [dict get $copy dac_q]}]
    set curves {}
    foreach base [dict get $plain gain] index [lsearch -all [dict get $plain gain] *] {
        set ratios [lmap copy $copies {gomid::filter::cdiv [lindex [dict get $copy gain] $index] $base}]
        lappend curves [list [Monotone $currents [lmap ratio $ratios {expr {log([gomid::filter::cabs $ratio])}}]] \
            [Monotone $currents [lmap ratio $ratios {gomid::filter::carg $ratio}]]]
    }
    return $curves
}

proc gomid::modulator::Loaded {load index tail} {
    if {![llength $load]} {
        return {1.0 0.0}
    }
    lassign [lindex $load $index] magnitude phase
    return [Polar [Evaluate $magnitude $tail] [Evaluate $phase $tail]]
}

proc gomid::modulator::Kind {measured kind} {
    return [lmap entry $measured {expr {[dict get $entry kind] eq $kind ? $entry : [continue]}}]
}

proc gomid::modulator::Polar {magnitude phase} {
    set scale [expr {exp($magnitude)}]
    return [list [expr {$scale * cos($phase)}] [expr {$scale * sin($phase)}]]
}

# Monotone cubic through points of rising x: the points and the slope at each, from the weighted harmonic mean of
# the neighbouring secants, zero where they differ in sign, and the three-point estimate at the ends held to the
# curve's sense
proc gomid::modulator::Monotone {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        Fail table "a monotone cubic needs two or more points and a value for each: [llength $xs] and [llength $ys]"
    }
    set widths {}
    set secants {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {!($x1 > $x0)} {
            Fail table "a monotone cubic needs rising x: $x0 then $x1"
        }
        lappend widths [expr {double($x1 - $x0)}]
        lappend secants [expr {($y1 - $y0) / double($x1 - $x0)}]
    }
    if {$count == 2} {
        return [list $xs $ys [lrepeat 2 [lindex $secants 0]]]
    }
    set slopes [list [EndSlope [lindex $widths 0] [lindex $widths 1] [lindex $secants 0] [lindex $secants 1]]]
    for {set k 1} {$k < $count - 1} {incr k} {
        set before [lindex $secants [expr {$k - 1}]]
        set after [lindex $secants $k]
        if {$before * $after <= 0.0} {
            lappend slopes 0.0
            continue
        }
        set hb [lindex $widths [expr {$k - 1}]]
        set ha [lindex $widths $k]
        set w1 [expr {2.0 * $ha + $hb}]
        set w2 [expr {$ha + 2.0 * $hb}]
        lappend slopes [expr {($w1 + $w2) / ($w1 / $before + $w2 / $after)}]
    }
    lappend slopes [EndSlope [lindex $widths end] [lindex $widths end-1] [lindex $secants end] [lindex $secants end-1]]
    return [list $xs $ys $slopes]
}

proc gomid::modulator::EndSlope {width next secant following} {
    set slope [expr {((2.0 * $width + $next) * $secant - $width * $following) / ($width + $next)}]
    if {$slope * $secant <= 0.0} {
        return 0.0
    }
    if {$secant * $following <= 0.0 && abs($slope) > abs(3.0 * $secant)} {
        return [expr {3.0 * $secant}]
    }
    return $slope
}

# The cubic's value at x, which must lie within its points. An end point of one run can differ from the same
# code in another by the op's tolerance, so x within 1e-3 of the span outside an end takes that end.
proc gomid::modulator::Evaluate {curve x} {
    lassign $curve xs ys slopes
    set slack [expr {1e-3 * ([lindex $xs end] - [lindex $xs 0])}]
    if {$x < [lindex $xs 0] - $slack || $x > [lindex $xs end] + $slack} {
        Fail table "tail current $x lies outside the sampled [lindex $xs 0] to [lindex $xs end]"
    }
    set x [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
    set k [expr {max(0, min([llength $xs] - 2, [lsearch -real -sorted -bisect $xs $x]))}]
    set x0 [lindex $xs $k]
    set width [expr {[lindex $xs $k+1] - $x0}]
    set t [expr {($x - $x0) / $width}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set m0 [expr {[lindex $slopes $k] * $width}]
    set m1 [expr {[lindex $slopes $k+1] * $width}]
    return [expr {(2*$t*$t*$t - 3*$t*$t + 1) * $y0 + ($t*$t*$t - 2*$t*$t + $t) * $m0
        + (-2*$t*$t*$t + 3*$t*$t) * $y1 + ($t*$t*$t - $t*$t) * $m1}]
}

# The path gains of the given codes, one code after the other in one run a point, for the test of the
# interpolated ones. Returns each point with its codes as a dictionary from code to entry.
proc gomid::modulator::direct {spec sizing cellfile modelfile partners codes only} {
    variable points
    if {![llength $partners]} {
        set partners [lrepeat [expr {1 << [dict get $sizing dac bits]}] 0]
    }
    set jobs {}
    set names {}
    foreach point $only {
        set name modulator/direct_[dict get $point corner]_[dict get $point temperature]
        lappend names $name
        lappend jobs [dict create name $name deck [path_deck $spec $sizing $point $cellfile $modelfile $partners $codes]]
    }
    set results [gomid::ngspice::run $jobs]
    set paths {}
    foreach point $only name $names {
        set folder [dict get $results $name folder]
        set blocks [read_blocks [file join $folder path.txt] {vo vg ig vp}]
        if {[llength $blocks] != [llength $codes]} {
            Fail table "$folder/path.txt holds [llength $blocks] codes, not [llength $codes]"
        }
        set values [gomid::ngspice::measures [file join $folder run.log]]
        set entries {}
        foreach code $codes index [lsearch -all $codes *] {
            if {![dict exists $values idd$code]} {
                Fail table "$folder/run.log has no idd$code"
            }
            set rows [lindex $blocks $index]
            if {[llength $rows] != [llength $points]} {
                Fail table "$folder/path.txt code $code has [llength $rows] frequencies, not [llength $points]"
            }
            set gains {}
            set admittances {}
            foreach row $rows {
                lassign $row f vo vg ig vp
                lappend gains [gomid::filter::cdiv $vo $vg]
                lappend admittances [gomid::filter::cdiv $ig $vp]
            }
            dict set entries $code [dict create idd [dict get $values idd$code] gain $gains admittance $admittances]
        }
        set path [dict merge $point [dict create codes $entries]]

        # Admittance of one bank unit at each frequency, from all units less none
        if {[banked $sizing]} {
            set blocks [read_blocks [file join $folder bank.txt] {ig vp}]
            if {[llength $blocks] != 2 || [llength [lindex $blocks 0]] != [llength $points] || [llength [lindex $blocks 1]] != [llength $points]} {
                Fail table "$folder/bank.txt does not hold two sweeps of [llength $points] points"
            }
            set count [expr {(1 << $gomid::banks::bits) - 1}]
            set steps {}
            foreach off [lindex $blocks 0] on [lindex $blocks 1] {
                set difference [gomid::filter::csub [gomid::filter::cdiv [lindex $on 1] [lindex $on 2]] [gomid::filter::cdiv [lindex $off 1] [lindex $off 2]]]
                lappend steps [list [expr {[lindex $difference 0] / $count}] [expr {[lindex $difference 1] / $count}]]
            }
            dict set path bank_step $steps
        }
        lappend paths $path
    }
    return $paths
}

# The filter seen from its four outputs at each characterisation point and frequency, from ngspice runs of its
# extracted netlist: the open-circuit voltages for 1 V of differential EMF through the port impedance, then each
# column of the impedance matrix from a unit current into one output with the source off
proc gomid::modulator::port_deck {spec point netlist modelfile} {
    variable points
    set port [gomid::netlist::number [dict get $spec port_impedance]]
    dict with point {}
    set sweep "ac lin [llength $points] [gomid::netlist::number [lindex $points 0]] [gomid::netlist::number [lindex $points end]]"
    set lines [list "* Filter ports at $process, $section, $temperature C" \
        ".lib [gomid::spec::corner_lib $spec mos] mos_$process" \
        ".lib [gomid::spec::corner_lib $spec res] res_$section" \
        ".lib [gomid::spec::corner_lib $spec cap] cap_$section" \
        ".include $modelfile" ".include $netlist" ".temp $temperature" \
        "Xfilter inp inn ip qp in qn bias bias 0 quad_filter" \
        "Vbias bias 0 dc 0.8" \
        "Vsrcp srcp 0 dc 0.8 ac 0.5" "Vsrcn srcn 0 dc 0.8 ac 0.5 180" \
        "Rsrcp srcp inp $port" "Rsrcn srcn inn $port"]
    foreach node {ip qp in qn} {
        lappend lines "I$node 0 $node dc 0 ac 0"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite" \
        $sweep "wrdata ports.txt v(ip) v(qp) v(in) v(qn)" "alter vsrcp ac = 0" "alter vsrcn ac = 0"
    foreach node {ip qp in qn} {
        lappend lines "alter i$node ac = 1" $sweep "wrdata ports.txt v(ip) v(qp) v(in) v(qn)" "alter i$node ac = 0"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc gomid::modulator::filter_ports {spec paths netlist modelfile} {
    variable points
    set jobs {}
    foreach path $paths {
        lappend jobs [dict create name modulator/ports_[dict get $path corner]_[dict get $path temperature] \
            deck [port_deck $spec $path [file normalize $netlist] $modelfile]]
    }
    set results [gomid::ngspice::run $jobs]
    set models {}
    foreach path $paths job $jobs {
        set folder [dict get $results [dict get $job name] folder]
        set blocks [read_blocks [file join $folder ports.txt] {v(ip) v(qp) v(in) v(qn)}]
        if {[llength $blocks] != 5 || [llength [lindex $blocks 0]] != [llength $points]} {
            Fail table "$folder/ports.txt holds [llength $blocks] sweeps, not 5 of [llength $points] points"
        }
        set model {}
        foreach index [lsearch -all $points *] {
            set open [lrange [lindex $blocks 0 $index] 1 end]
            set columns [lmap block [lrange $blocks 1 end] {lrange [lindex $block $index] 1 end}]
            set impedance {}
            foreach row {0 1 2 3} {
                lappend impedance [lmap column $columns {lindex $column $row}]
            }
            lappend model [dict create open $open impedance $impedance]
        }
        lappend models $model
    }
    return $models
}

# The same port models from the sizing's nodal model of the filter, for comparison
proc gomid::modulator::filter_models {spec filter paths} {
    variable points
    set values [dict get $filter spread values]
    set parasitics [dict get $filter parasitics]
    set models {}
    foreach path $paths {
        set scale [gomid::filter::corner_scale $spec $values [dict get $path section] [dict get $path temperature] 1 1]
        set network [gomid::filter::network_of $spec $filter $parasitics $scale [dict get $path temperature]]
        dict set network loads {0.0 0.0 0.0 0.0}
        lappend models [lmap f $points {gomid::filter::output_model $network $f}]
    }
    return $models
}

# S21 (2 Vout / Vs) of one state at one point and frequency index
proc gomid::modulator::state_gain {path model index state} {
    set codes [dict get $path codes]
    set ci [lindex $codes [dict get $state dac_i]]
    set cq [lindex $codes [dict get $state dac_q]]
    set yi [lindex [dict get $ci admittance] $index]
    set yq [lindex [dict get $cq admittance] $index]
    if {[dict exists $path bank_step]} {
        lassign [lindex [dict get $path bank_step] $index] re im
        foreach side {i q} {
            set units [expr {[dict exists $state bank_$side] ? [dict get $state bank_$side] : 0}]
            set y$side [gomid::filter::cadd [set y$side] [list [expr {$units * $re}] [expr {$units * $im}]]]
        }
    }
    lassign [gomid::filter::loaded_outputs $model [list $yi $yq $yi $yq]] vip vqp vin vqn
    set vi [gomid::filter::csub $vip $vin]
    set vq [gomid::filter::csub $vqp $vqn]
    set si [expr {[dict get $state sign_i] ? 2.0 : -2.0}]
    set sq [expr {[dict get $state sign_q] ? 2.0 : -2.0}]
    set out [gomid::filter::cadd \
        [gomid::filter::cmul [list $si 0.0] [gomid::filter::cmul [lindex [dict get $ci gain] $index] $vi]] \
        [gomid::filter::cmul [list $sq 0.0] [gomid::filter::cmul [lindex [dict get $cq gain] $index] $vq]]]
    return $out
}

# Index of the nominal point among the characterisation points
proc gomid::modulator::Nominal {spec paths} {
    return [lsearch -exact [lmap path $paths {expr {[dict get $path corner] eq "tt" && [dict get $path temperature] == [lindex [dict get $spec temperature] 1]}}] 1]
}

# A state with the bank bits that balance its input capacitance at one point and frequency index, where the
# path was characterised with its banks
proc gomid::modulator::with_bank {path index state} {
    if {![dict exists $path bank_step]} {
        return $state
    }
    set codes [dict get $path codes]
    set yi [lindex [dict get [lindex $codes [dict get $state dac_i]] admittance] $index]
    set yq [lindex [dict get [lindex $codes [dict get $state dac_q]] admittance] $index]
    set step [lindex [dict get $path bank_step] $index]
    lassign [gomid::banks::balance [lindex $yi 1] [lindex $yq 1] [lindex $step 1]] bi bq
    return [dict merge $state [dict create bank_i $bi bank_q $bq]]
}

# The Q code that goes with each I code in a control table, the mean where several states share an I code, and
# between the codes in use the straight line from their neighbours
proc gomid::modulator::partners {control codes} {
    set known {}
    foreach state $control {
        dict lappend known [dict get $state dac_i] [dict get $state dac_q]
    }
    set full [expr {$codes - 1}]
    if {![dict exists $known 0]} {
        dict set known 0 $full
    }
    if {![dict exists $known $full]} {
        dict set known $full 0
    }
    set anchors [lsort -integer [dict keys $known]]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict exists $known $code]} {
            set values [dict get $known $code]
            lappend result [expr {round([tcl::mathop::+ {*}$values] / double([llength $values]))}]
            continue
        }
        set below [lindex $anchors [expr {[lsearch -integer -sorted -bisect $anchors $code]}]]
        set above [lindex $anchors [expr {[lsearch -integer -sorted -bisect $anchors $code] + 1}]]
        set low [expr {[tcl::mathop::+ {*}[dict get $known $below]] / double([llength [dict get $known $below]])}]
        set high [expr {[tcl::mathop::+ {*}[dict get $known $above]] / double([llength [dict get $known $above]])}]
        lappend result [expr {round($low + ($high - $low) * ($code - $below) / double($above - $below))}]
    }
    return $result
}

# The codes whose gain magnitude at a point and frequency lies nearest a target, and its neighbours
proc gomid::modulator::near_codes {magnitudes target window} {
    set best 0
    set distance Inf
    foreach magnitude $magnitudes code [lsearch -all $magnitudes *] {
        if {abs($magnitude - $target) < $distance} {
            set distance [expr {abs($magnitude - $target)}]
            set best $code
        }
    }
    set last [expr {[llength $magnitudes] - 1}]
    set codes {}
    for {set code [expr {max(0, $best - $window)}]} {$code <= min($last, $best + $window)} {incr code} {
        lappend codes $code
    }
    return $codes
}

# DAC codes of every state: state 0 takes the full I code, and each other state the signs of its quadrant and
# the pair of codes near the ideal magnitudes that gives the least worst vector error, |S21(k)/S21(0) - e^(jk
# 11.25 deg)|, over every characterisation point and frequency
proc gomid::modulator::choose_codes {spec paths models window} {
    variable points
    set bits [dict get $spec bits]
    set states [expr {1 << $bits}]
    set step [expr {2.0 * acos(-1) / $states}]
    set full [expr {[llength [dict get [lindex $paths 0] codes]] - 1}]
    set middle [lsearch $points 10e9]

    # Magnitude against code at the nominal point and the band centre
    set nominal [Nominal $spec $paths]
    set magnitudes [lmap entry [dict get [lindex $paths $nominal] codes] {gomid::filter::cabs [lindex [dict get $entry gain] $middle]}]
    set top [lindex $magnitudes $full]

    set first [with_bank [lindex $paths $nominal] $middle [dict create sign_i 1 sign_q 1 dac_i $full dac_q 0]]
    set references {}
    foreach path $paths model $models {
        lappend references [lmap m $model index [lsearch -all $model *] {state_gain $path $m $index $first}]
    }

    set control [list $first]
    set errors [list 0.0]
    for {set k 1} {$k < $states} {incr k} {
        set angle [expr {$k * $step}]
        set cosine [expr {cos($angle)}]
        set sine [expr {sin($angle)}]
        set signs [dict create sign_i [expr {$cosine > -1e-9}] sign_q [expr {$sine > -1e-9}]]
        set ideal [list [expr {cos($angle)}] [expr {sin($angle)}]]
        set best ""
        set bestError Inf
        foreach ci [near_codes $magnitudes [expr {abs($cosine) * $top}] $window] {
            foreach cq [near_codes $magnitudes [expr {abs($sine) * $top}] $window] {
                set state [with_bank [lindex $paths $nominal] $middle [dict merge $signs [dict create dac_i $ci dac_q $cq]]]
                set worst 0.0
                foreach path $paths model $models reference $references {
                    foreach m $model index [lsearch -all $model *] {
                        set ratio [gomid::filter::cdiv [state_gain $path $m $index $state] [lindex $reference $index]]
                        set error [gomid::filter::cabs [gomid::filter::csub $ratio $ideal]]
                        if {$error > $worst} {
                            set worst $error
                            if {$worst >= $bestError} {
                                break
                            }
                        }
                    }
                    if {$worst >= $bestError} {
                        break
                    }
                }
                if {$worst < $bestError} {
                    set bestError $worst
                    set best $state
                }
            }
        }
        lappend control $best
        lappend errors $bestError
    }
    return [list $control $errors]
}

# State 0 is the reference of every relative phase, and with the Q path off it loads the filter unlike the
# other states, so their errors share a bias. Try a small trim of either sign on Q and one or two codes less on
# I, and keep the state 0 that gives the least worst rms phase error over every characterisation point.
proc gomid::modulator::choose_reference {spec paths models control} {
    variable points
    variable reference_trim
    lassign [dict get $spec band] low high
    set full [dict get [lindex $control 0] dac_i]
    set nominalPath [lindex $paths [Nominal $spec $paths]]
    set middle [lsearch $points 10e9]
    set others {}
    foreach path $paths model $models {
        set columns {}
        foreach m $model position [lsearch -all $model *] {
            lappend columns [lmap state [lrange $control 1 end] {state_gain $path $m $position $state}]
        }
        lappend others $columns
    }
    set best ""
    set bestError Inf
    foreach ci [list $full [expr {$full - 1}] [expr {$full - 2}]] {
        for {set cq 0} {$cq <= $reference_trim} {incr cq} {
            foreach sq [expr {$cq ? {1 0} : {1}}] {
                set first [with_bank $nominalPath $middle [dict create sign_i 1 sign_q $sq dac_i $ci dac_q $cq]]
                set worst 0.0
                foreach path $paths model $models columns $others {
                    set gains {}
                    foreach f $points m $model position [lsearch -all $model *] {
                        lappend gains $f [linsert [lindex $columns $position] 0 [state_gain $path $m $position $first]]
                    }
                    set worst [expr {max($worst, [dict get [gomid::measure::state_errors $gains $low $high] rms_phase_error_deg])}]
                }
                if {$worst < $bestError - 1e-9} {
                    set bestError $worst
                    set best $first
                }
            }
        }
    }
    return [lreplace $control 0 0 $best]
}

# Figures the sizing predicts at each locked corner: rms phase and gain error (worst over the band), mean gain
# at the band's middle and the largest supply current, from the path gains and the filter's port models
proc gomid::modulator::predict {spec paths models control} {
    variable points
    lassign [dict get $spec band] low high
    lassign [dict get $spec temperature] cold nominal hot
    set result {}
    foreach {corner temperature} [list tt $nominal slow $hot fast $cold] {
        set index [lsearch -exact [lmap path $paths {expr {[dict get $path corner] eq $corner && [dict get $path temperature] == $temperature}}] 1]
        set path [lindex $paths $index]
        set model [lindex $models $index]
        set gains {}
        foreach f $points m $model position [lsearch -all $points *] {
            lappend gains $f [lmap state $control {state_gain $path $m $position $state}]
        }
        set figures [gomid::measure::state_errors $gains $low $high]
        set codes [dict get $path codes]
        set idle [dict get [lindex $codes 0] idd]
        set current 0.0
        foreach state $control {
            set total [expr {[dict get [lindex $codes [dict get $state dac_i]] idd] + [dict get [lindex $codes [dict get $state dac_q]] idd] - $idle}]
            set current [expr {max($current, $total)}]
        }
        dict set result $corner [dict create \
            rms_phase_error_deg [dict get $figures rms_phase_error_deg] \
            rms_gain_error_db [dict get $figures rms_gain_error_db] \
            mean_gain_10ghz_db [dict get $figures mean_gain_db] \
            supply_current_ma [expr {$current * 1e3}] \
            phase_errors [dict get $figures phase_errors] gain_errors [dict get $figures gain_errors]]
    }
    return $result
}

# Sizing

namespace eval gomid::modulator {
    # Share of the current budget that one path carries at full code
    variable path_share 0.6
    variable dac_bits 6

    # Pair at the nominal corner, and the DAC unit's VDSAT at ss and the coldest temperature (V), under the
    # plan's 0.1 V
    variable pair_gmid 11.0
    variable pair_l 0.13e-6
    variable cascode_l 0.13e-6
    variable dac_l 0.5e-6
    variable dac_vdsat 0.095

    # Allowance above the margin in the table plan (V), for the switch drop and the tables' grid
    variable guard 0.02

    # Fixed parts: replica and reference cascode fingers, follower and rppd
    variable replica_fingers 2
    variable follower {w 1 l 1 ng 1}
    variable follower_resistor {w 1 l 60}
    variable isolation {w 1 l 10}
    variable replica_width 1.0

    # Candidate DAC codes each side of the ideal magnitude, and the largest Q trim of state 0
    variable window 3
    variable reference_trim 6
}

# The table point of a device of width w (m) that carries id, by bisection on VGS
proc gomid::modulator::at_current {table corner temp l vsb vds w id} {
    set low 0.0
    set high [lindex [dict get $table vgs] end]
    if {[dict get [gomid::gmid::point $table $corner $temp $l $vsb $vds $high $w] id] < $id} {
        Fail tables [format "a %.3g um device at %s, %s C cannot carry %.3g A within the table" [expr {$w * 1e6}] $corner $temp $id]
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [gomid::gmid::point $table $corner $temp $l $vsb $vds $middle $w] id] < $id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict merge [dict create vgs $high] [gomid::gmid::point $table $corner $temp $l $vsb $vds $high $w]]
}

proc gomid::modulator::fingers_of {w {width ""}} {
    variable finger
    if {$width eq ""} {
        set width $finger
    }
    return [expr {max(1, int(ceil($w * 1e6 / $width - 1e-6)))}]
}

# Devices from the gm/ID tables: pair by gm/ID, DAC unit by VDSAT, the tail voltage line over temperature,
# cascodes by the headroom left at the lowest supply, switches by their drop
proc gomid::modulator::devices {spec tables} {
    variable path_share
    variable dac_bits
    variable pair_gmid
    variable pair_l
    variable cascode_l
    variable dac_l
    variable dac_vdsat
    variable guard
    variable margin
    variable finger
    variable switch_finger
    variable replica_fingers
    lassign [dict get $spec temperature] cold nominal hot
    set low [lindex [dict get $spec supply] 0]
    set full [expr {$path_share * [dict get $spec current_budget]}]
    set drain [expr {$full / 2.0}]
    set unit [expr {$full / ((1 << $dac_bits) - 1)}]
    set tt [dict get $tables tt]
    set ss [dict get $tables ss]

    # Pair at the nominal point, in an even count of fingers, because the drawing puts them two at a time around
    # their own drain strips
    set pair [gomid::gmid::size $tt tt $nominal $pair_l 0.2 0.28 $pair_gmid $drain]
    set pairFingers [expr {2 * (([fingers_of [dict get $pair w]] + 1) / 2)}]
    set pairW [expr {$pairFingers * $finger * 1e-6}]

    # DAC unit: bisect gm/ID for the VDSAT at ss and cold
    set lowRatio 8.0
    set highRatio 28.0
    for {set step 0} {$step < 30} {incr step} {
        set ratio [expr {($lowRatio + $highRatio) / 2.0}]
        set point [gomid::gmid::size $ss ss $cold $dac_l 0 0.16 $ratio $unit]
        if {[dict get $point vdsat] > $dac_vdsat} {
            set lowRatio $ratio
        } else {
            set highRatio $ratio
        }
    }
    set unitFingers [fingers_of [dict get [gomid::gmid::size $ss ss $cold $dac_l 0 0.16 $highRatio $unit] w]]
    set unitW [expr {$unitFingers * $finger * 1e-6}]

    # Tail voltage: the unit's VDSAT, the margin and the guard at the coldest and hottest point of any corner
    set tails {}
    foreach temperature [list $cold $hot] {
        set need 0.0
        foreach corner {tt ss ff sf fs} {
            set table [dict get $tables $corner]
            set point [at_current $table $corner $temperature $dac_l 0 0.2 $unitW $unit]
            set need [expr {max($need, [dict get $point vdsat] + $margin + $guard)}]
        }
        lappend tails $need
    }
    lassign $tails coldTail hotTail
    set slope [expr {($hotTail - $coldTail) / double($hot - $cold)}]
    set volts [expr {$coldTail + $slope * ($nominal - $cold)}]
    set tc [expr {$slope / $volts}]

    # Cascode: VGS at ss that leaves the pair its VDSAT and margin above the tail at the lowest supply
    set cascodeFingers ""
    for {set count 16} {$count <= 400} {incr count 8} {
        set fits 1
        foreach temperature [list $cold $hot] tail $tails {
            set pairPoint [at_current $ss ss $temperature $pair_l 0.2 0.28 $pairW $drain]
            set allowed [expr {$low - $tail - [dict get $pairPoint vdsat] - $margin - $guard}]
            set point [at_current $ss ss $temperature $cascode_l 0.4 0.6 [expr {$count * $finger * 1e-6}] $drain]
            if {[dict get $point vgs] > $allowed} {
                set fits 0
                break
            }
        }
        if {$fits} {
            set cascodeFingers $count
            break
        }
    }
    if {$cascodeFingers eq ""} {
        Fail headroom "no cascode up to 400 fingers leaves the pair its VDSAT and [expr {$margin * 1e3}] mV at $low V"
    }

    # Switch: on-resistance for a quarter of the guard at the unit current, at ss and hot
    set gate [expr {$low - $hotTail}]
    set probe [gomid::gmid::point $ss ss $hot $cascode_l 0.2 0.04 $gate 10e-6]
    set perMetre [expr {[dict get $probe id] / 0.04 / 10e-6}]
    set switchW [expr {$unit / ($guard / 4.0) / $perMetre}]
    set switchFingers [fingers_of $switchW $switch_finger]

    # Reference branch at the unit current, its cascode near the pair's density; replica at the pair's density
    set referenceFingers [expr {max(1, round($pairFingers * $unit / $drain))}]
    set replicaCurrent [expr {$drain * $replica_fingers / $pairFingers}]
    return [dict create full $full drain $drain unit_current $unit \
        pair [device $pairFingers [expr {$pair_l * 1e6}]] pair_point $pair \
        cascode [device $cascodeFingers [expr {$cascode_l * 1e6}]] \
        dac [dict create bits $dac_bits unit [device $unitFingers [expr {$dac_l * 1e6}]] switch [device $switchFingers [expr {$cascode_l * 1e6}] $switch_finger]] \
        tail [dict create volts $volts tc $tc cold $coldTail hot $hotTail] \
        reference_fingers $referenceFingers replica_current $replicaCurrent]
}

# The cell's sizing dictionary from the planned devices
proc gomid::modulator::assemble {spec plan} {
    variable replica_fingers
    variable follower
    variable follower_resistor
    variable isolation
    variable replica_width
    set sheet [gomid::filter::lib_param [gomid::spec::corner_lib $spec res] res_typ rsh_rppd]
    set volts [dict get $plan tail volts]
    set current [dict get $plan replica_current]
    set length [gomid::filter::resistor_length [expr {$volts / $current}] $replica_width $sheet]
    set unit [dict get $plan dac unit]
    return [dict create \
        pair [dict get $plan pair] cascode [dict get $plan cascode] dac [dict get $plan dac] \
        reference [dict create cascode [device [dict get $plan reference_fingers] 0.13] switch [dict get $plan dac switch] \
            unit $unit follower $follower resistor $follower_resistor] \
        replica [dict create device [device $replica_fingers 0.13] resistor [dict create w $replica_width l $length] isolation $isolation] \
        iref [dict get $plan unit_current] irep $current \
        tail [dict create volts $volts tc [dict get $plan tail tc]] \
        load {}]
}

# Every state at the drift points of the five process corners, run under prefix: the least margin, the greatest
# drop of a switch, the least tail, where each was found, and every failure
proc gomid::modulator::headroom {spec sizing cellfile modelfile control {prefix modulator}} {
    set nominal [lindex [dict get $spec temperature] 1]
    set jobs {}
    foreach {process section} {tt typ ss wcs ff bcs sf typ fs typ} {
        set point [dict create corner $process process $process section $section vdd [lindex [dict get $spec supply] 1] temperature $nominal]
        lappend jobs [dict create name $prefix/headroom_$process deck [headroom_deck $spec $sizing $point $cellfile $modelfile $control]]
    }
    set results [gomid::ngspice::run $jobs]
    set kinds [transistors $sizing]
    set room [dict create least Inf where "" drop -Inf drop_where "" tail Inf failures {}]
    foreach {process section} {tt typ ss wcs ff bcs sf typ fs typ} {
        set folder [dict get $results $prefix/headroom_$process folder]
        set log [read_log [file join $folder run.log]]
        set points [dict get $log points]
        set expected [expr {[llength [dict get $spec temperature]] * [llength [dict get $spec supply]] * [llength $control]}]
        if {[dict size $points] != $expected} {
            Fail headroom "$folder/run.log holds [dict size $points] operating points, not $expected"
        }
        set judged [judge_headroom $points $kinds $process [lindex [dict get $spec temperature] 0]]
        set room [merge_room $room $judged [judge_tails [dict get $log tails] $control $process]]
    }
    return $room
}

# A headroom result with one more corner's judgement and tails taken in
proc gomid::modulator::merge_room {room judged tails} {
    if {[dict get $judged least] < [dict get $room least]} {
        dict set room least [dict get $judged least]
        dict set room where [dict get $judged where]
    }
    if {[dict get $judged drop] > [dict get $room drop]} {
        dict set room drop [dict get $judged drop]
        dict set room drop_where [dict get $judged drop_where]
    }
    dict set room tail [expr {min([dict get $room tail], [dict get $tails least])}]
    dict lappend room failures {*}[dict get $judged failures] {*}[dict get $tails failures]
    return $room
}

# The replica's current follows its PTAT source while the pair's does not, so its VGS adds to the tail's slope.
# Move the PTAT line until the tail node, simulated at full code, meets the planned tail at the coldest and
# hottest temperature; a fixed number of passes.
proc gomid::modulator::tune_tail {spec sizing plan point cellfile modelfile} {
    lassign [dict get $spec temperature] cold nominal hot
    set bits [dict get $sizing dac bits]
    set full [dict create sign_i 1 sign_q 1 dac_i [expr {(1 << $bits) - 1}] dac_q 0]
    for {set pass 1} {$pass <= 3} {incr pass} {
        set lines [harness $spec $sizing $point $cellfile $modelfile none]
        set lines [lsearch -all -inline -not -regexp $lines {^(Cblock|Rload)}]
        lappend lines "Voutp outp 0 dc [dict get $point vdd]" "Voutn outn 0 dc [dict get $point vdd]"
        lappend lines ".control" {*}[alters $bits [dict get $point vdd] $full]
        foreach temperature [list $cold $hot] name {cold hot} {
            lappend lines "option temp = $temperature" "op" "let tail_$name = v(xdut.ti)" "print tail_$name"
        }
        lappend lines ".endc" ".end"
        set result [gomid::ngspice::run [list [dict create name modulator/tail_$pass measures {tail_cold tail_hot} \
            deck "[join $lines \n]\n"]]]
        set measured [dict get $result modulator/tail_$pass measures]
        set missCold [expr {[dict get $plan tail cold] - [dict get $measured tail_cold]}]
        set missHot [expr {[dict get $plan tail hot] - [dict get $measured tail_hot]}]
        set volts [dict get $sizing tail volts]
        set slope [expr {$volts * [dict get $sizing tail tc]}]
        set shift [expr {$missCold + ($missHot - $missCold) * ($nominal - $cold) / double($hot - $cold)}]
        set slope [expr {$slope + ($missHot - $missCold) / double($hot - $cold)}]
        set volts [expr {$volts + $shift}]
        dict set sizing tail [dict create volts $volts tc [expr {$slope / $volts}]]
        set sheet [gomid::filter::lib_param [gomid::spec::corner_lib $spec res] res_typ rsh_rppd]
        set width [dict get $sizing replica resistor w]
        dict set sizing replica resistor l [gomid::filter::resistor_length [expr {$volts / [dict get $sizing irep]}] $width $sheet]
    }
    return $sizing
}

# Size the modulator behind a sized filter: devices from the tables, the output load from the node's measured
# capacitance, DAC codes from the path gains and the filter's extracted netlist, figures predicted, and the
# headroom proved
proc gomid::modulator::size {spec filter tables folder filternet} {
    variable points
    variable window
    set modelfile [file normalize [file join $folder spiral.inc]]
    lassign [dict get $spec spiral_q] q qfreq qtemp
    gomid::netlist::write_file $modelfile [gomid::spiral::model_text $q $qfreq $qtemp modulator]
    set plan [devices $spec $tables]
    set sizing [assemble $spec $plan]

    # Output node without the load, at the nominal point
    set nominal [lsearch -exact [lmap point [points $spec] {expr {[dict get $point corner] eq "tt" && [dict get $point temperature] == [lindex [dict get $spec temperature] 1]}}] 1]
    set point [lindex [points $spec] $nominal]
    set bare [file normalize [file join $folder bare.spice]]
    gomid::netlist::write_file $bare [netlist $sizing "the modulator sizing"]
    set sizing [tune_tail $spec $sizing $plan $point $bare $modelfile]
    gomid::netlist::write_file $bare [netlist $sizing "the modulator sizing"]
    set centre [dict get $filter centre]
    set result [gomid::ngspice::run [list [dict create name modulator/node measures {out_farad out_siemens} \
        deck [node_deck $spec $sizing $point $bare $modelfile [gomid::netlist::number $centre]]]]]
    set node [dict get $result modulator/node measures]
    dict set sizing load [load_for $spec [dict get $node out_farad] [dict get $node out_siemens] $centre]

    # Paths and codes without banks, for the spread of the input capacitance
    set cellfile [file normalize [file join $folder vector_modulator.spice]]
    gomid::netlist::write_file $cellfile [netlist $sizing "the modulator sizing"]

    # Neutralisers where the sizing asks for them, at the operating point of the loaded cell
    set scale [dict get $spec neutraliser]
    if {$scale > 0} {
        dict set sizing neutraliser [neutraliser $spec $sizing $point $cellfile $modelfile modulator/neutraliser $scale]
        gomid::netlist::write_file $cellfile [netlist $sizing "the modulator sizing"]
    }
    set paths [characterise $spec $sizing $cellfile $modelfile]
    set models [filter_ports $spec $paths $filternet $modelfile]
    lassign [choose_codes $spec $paths $models $window] control errors

    # Banks whose fifteen units cover the largest I and Q difference of those codes, then paths and codes again
    dict set sizing bank [bank_unit $spec $plan [dict get $tables tt] $paths $control]
    gomid::netlist::write_file $cellfile [cells $sizing "the modulator sizing"]
    set paths [characterise $spec $sizing $cellfile $modelfile [partners $control [expr {1 << [dict get $sizing dac bits]}]] 2]
    lassign [choose_codes $spec $paths $models $window] control errors
    set control [choose_reference $spec $paths $models $control]

    # Bank table from the study of every state without banks, then the study again with the table applied
    set plain [lmap state $control {dict merge $state {bank_i 0 bank_q 0}}]
    set study [gomid::banks::study $spec $sizing $cellfile $modelfile $plain plain]
    set chosen [gomid::banks::choose $study]
    set control [lmap state $control entry [dict get $chosen table] {
        dict merge $state [dict create bank_i [lindex $entry 0] bank_q [lindex $entry 1]]
    }]
    set checked [gomid::banks::study $spec $sizing $cellfile $modelfile $control table]
    dict set sizing bank [dict merge [dict get $sizing bank] [bank_figures $spec $study $checked [dict get $chosen worst]]]
    set predicted [predict $spec $paths $models $control]

    # Input capacitance per side at the nominal point with the table applied, over the states
    set nominalPoint [lsearch -exact [lmap point $checked {expr {[dict get $point process] eq "tt" && [dict get $point temperature] == 27 && [dict get $point vdd] == [lindex [dict get $spec supply] 1]}}] 1]
    set farads [concat [dict get [lindex $checked $nominalPoint] ci] [dict get [lindex $checked $nominalPoint] cq]]
    set input [dict create least [tcl::mathfunc::min {*}$farads] greatest [tcl::mathfunc::max {*}$farads] \
        mean [expr {[tcl::mathop::+ {*}$farads] / [llength $farads]}]]

    set room [headroom $spec $sizing $cellfile $modelfile $control]
    if {[llength [dict get $room failures]]} {
        set shown [lrange [dict get $room failures] 0 9]
        Fail headroom "headroom check failed in [llength [dict get $room failures]] cases, among them:\n  [join $shown "\n  "]"
    }
    return [dict merge $sizing [dict create control $control vector_errors $errors predicted $predicted \
        input_farad $input headroom [dict remove $room failures] plan [dict remove $plan pair_point]]]
}

# Bank unit from the tables: fifteen units cover the largest |C_I - C_Q| per side over the codes in use, at
# every characterisation point and the band's middle, with one unit to spare
proc gomid::modulator::bank_unit {spec plan table paths control} {
    variable points
    set middle [lsearch $points 10e9]
    set largest 0.0
    foreach path $paths {
        set codes [dict get $path codes]
        foreach state $control {
            set yi [lindex [dict get [lindex $codes [dict get $state dac_i]] admittance] $middle]
            set yq [lindex [dict get [lindex $codes [dict get $state dac_q]] admittance] $middle]
            set largest [expr {max($largest, abs([gomid::banks::capacitance $yi 10e9] - [gomid::banks::capacitance $yq 10e9]))}]
        }
    }
    set gate [expr {[dict get $plan tail volts] + [dict get $plan pair_point vgs]}]
    set target [expr {$largest / $gomid::banks::cover}]
    set unit [gomid::banks::unit_device $table $gate $target]
    return [dict create unit [dict create w [dict get $unit w] l [dict get $unit l] ng [dict get $unit ng]] \
        target $target spread $largest gate $gate estimate [dict get $unit estimate]]
}

# What the study found: the table, the unit and step at the nominal point, the largest difference before and
# after, and each point's residue with the table applied
proc gomid::modulator::bank_figures {spec study checked chosen} {
    set nominal [lindex [dict get $spec supply] 1]
    set table {}
    foreach point $checked {
        if {[dict get $point process] eq "tt" && [dict get $point temperature] == 27 && [dict get $point vdd] == $nominal} {
            set unit [dict get $point unit]
            set step [dict get $point step]
        }
    }
    set residues {}
    foreach point $checked {
        set worst [gomid::banks::residue [list $point]]
        lappend residues [dict create process [dict get $point process] temperature [dict get $point temperature] \
            vdd [dict get $point vdd] units [dict get $worst worst] code [dict get $worst code] unit [dict get $point unit]]
    }
    set overall [gomid::banks::residue $checked]
    set before [gomid::banks::residue $study]
    return [dict create unit_farad $unit step_farad $step chosen $chosen residue [dict get $overall worst] \
        worst_code [dict get $overall code] unbanked [dict get $before worst] residues $residues]
}

# The cell file of the modulator's own decks: the modulator and its banks
proc gomid::modulator::cells {sizing source} {
    return "[netlist $sizing $source][gomid::banks::netlist [dict get $sizing bank] $source]"
}

# A modulator netlist written elsewhere, as a cell file for the sizing's own decks: it must define the cell with
# the sizing's pins and hold each of its transistors once, as a kit device. The sizing's banks are added where
# the netlist has none.
proc gomid::modulator::cell_text {sizing text name} {
    set pins [pins [dict get $sizing dac bits] [banked $sizing]]
    set defined ""
    set ended 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+vector_modulator\s+(.*)$} $line -> defined]} {
            set defined [string trim $defined]
        } elseif {[regexp -nocase {^\.ends(\s+vector_modulator)?\s*$} $line] && $defined ne ""} {
            set ended 1
        } elseif {$defined ne "" && !$ended && [regexp {^(X\S+)\s.*\ssg13_lv_nmos\s} $line -> device]} {
            dict incr found $device
        }
    }
    if {$defined eq "" || !$ended} {
        Fail netlist "$name holds no .subckt vector_modulator with its .ends"
    }
    if {[regexp -all -inline {\S+} $defined] ne $pins} {
        Fail netlist "$name: the pins of vector_modulator are not the sizing's ([join $pins])"
    }
    foreach device [dict keys [transistors $sizing]] {
        if {![dict exists $found $device]} {
            Fail netlist "$name has no transistor $device"
        }
        if {[dict get $found $device] > 1} {
            Fail netlist "$name holds $device [dict get $found $device] times"
        }
    }
    if {[banked $sizing] && ![regexp -nocase -line {^\.subckt\s+cap_bank\s} $text]} {
        append text [expr {[string index $text end] eq "\n" ? "" : "\n"}] [gomid::banks::netlist [dict get $sizing bank] "the sizing"]
    }
    return $text
}

# The own extraction's description of the cell: ports, the fingers and resistors that Magic must find (each bank
# counted from its own cell), the output spiral, and the nets that keep their wiring resistance
proc gomid::modulator::description {sizing} {
    variable resistive_nets
    set fingers 0
    set banks 0
    set whole {}
    foreach line [split [netlist $sizing description] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos .*ng=(\d+)} $line -> drain gate source ng]} {
            incr fingers $ng
            # a device of several fingers on a resistive net, whose fingers Magic finds on its sub-nodes
            set side [lsearch -inline -exact $resistive_nets $source]
            if {$side eq ""} {
                set side [lsearch -inline -exact $resistive_nets $drain]
            }
            if {$ng > 1 && $side ne ""} {
                lappend whole [json::write object gate [json::write string $gate] net [json::write string $side] fingers $ng]
            }
        } elseif {[regexp {^X\S+ .* (rppd|cap_cmim) } $line]} {
            incr fingers
        } elseif {[regexp {^X\S+ .* cap_bank$} $line]} {
            incr banks
        }
    }
    foreach line [split [gomid::banks::netlist [dict get $sizing bank] description] \n] {
        if {[regexp {^X\S+ .* sg13_lv_nmos .*ng=(\d+)} $line -> ng]} {
            incr fingers [expr {$banks * $ng}]
        }
    }
    set coil [dict get $sizing load spiral]
    set ports [lmap pin [pins [dict get $sizing dac bits] [banked $sizing]] {json::write string $pin}]
    set nets [lmap net $resistive_nets {json::write string $net}]
    json::write indented true
    return "[json::write object \
        cell [json::write string vector_modulator] \
        ports [json::write array {*}$ports] \
        devices $fingers \
        spirals [json::write array [gomid::netlist::spiral_json XLOUT outp vdd outn $coil]] \
        resistive_nets [json::write array {*}$nets] \
        multi_finger [json::write array {*}$whole]]\n"
}

# The bank table of a sizing, code to {I bits, Q bits}
proc gomid::modulator::bank_table {sizing} {
    return [lmap state [dict get $sizing control] {list [dict get $state bank_i] [dict get $state bank_q]}]
}

# What the benches need of a modulator sizing
proc gomid::modulator::bench_design {sizing} {
    return [dict create dac_bits [dict get $sizing dac bits] bank_bits [expr {[banked $sizing] ? $gomid::banks::bits : 0}] iref [dict get $sizing iref] irep [dict get $sizing irep] \
        tail [dict get $sizing tail] replica_resistor [dict get $sizing replica resistor]]
}

# The control table as text: one line a state
proc gomid::modulator::control_text {control source} {
    set lines [list "# DAC control table, written by gomid netlist (lib/gomid/modulator.tcl) from $source. Do not edit." \
        "# state sign_i sign_q dac_i dac_q"]
    foreach state $control index [lsearch -all $control *] {
        lappend lines [format "%2d %d %d %2d %2d" $index [dict get $state sign_i] [dict get $state sign_q] [dict get $state dac_i] [dict get $state dac_q]]
    }
    return "[join $lines \n]\n"
}

# A control table file as control_text writes it: one line a state, in order, each sign 0 or 1 and each code a
# whole number from 0 to 2^bits - 1
proc gomid::modulator::read_control {path states bits} {
    if {![file readable $path]} {
        Fail control "control table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set top [expr {(1 << $bits) - 1}]
    set control {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            Fail control "control table $path line $number: '$line' is not a state, two signs and two codes"
        }
        foreach value $fields {
            if {![string is integer -strict $value]} {
                Fail control "control table $path line $number: '$value' is not a whole number"
            }
        }
        lassign $fields state signI signQ codeI codeQ
        if {$state != [llength $control]} {
            Fail control "control table $path line $number: state $state where state [llength $control] is due"
        }
        foreach value [list $signI $signQ] {
            if {$value ni {0 1}} {
                Fail control "control table $path line $number: sign '$value' is not 0 or 1"
            }
        }
        foreach value [list $codeI $codeQ] {
            if {$value < 0 || $value > $top} {
                Fail control "control table $path line $number: code '$value' lies outside 0 to $top"
            }
        }
        lappend control [dict create sign_i [expr {$signI}] sign_q [expr {$signQ}] dac_i [expr {$codeI}] dac_q [expr {$codeQ}]]
    }
    if {[llength $control] != $states} {
        Fail control "control table $path holds [llength $control] states, not $states"
    }
    return $control
}

# What the sizing chose, and what it predicts
proc gomid::modulator::describe {sizing} {
    set plan [dict get $sizing plan]
    set lines {}
    lappend lines [format "modulator: %.2f mA a path at full code, pair %s, cascode %s, DAC %d bits of unit %s, switch %s" \
        [expr {[dict get $plan full] * 1e3}] [Describe [dict get $sizing pair]] [Describe [dict get $sizing cascode]] \
        [dict get $sizing dac bits] [Describe [dict get $sizing dac unit]] [Describe [dict get $sizing dac switch]]]
    lappend lines [format "  tail %.0f mV at 27 C, %.2f mV/K; replica rppd l %.2f um; iref %.1f uA, irep %.1f uA" \
        [expr {[dict get $sizing tail volts] * 1e3}] [expr {[dict get $sizing tail volts] * [dict get $sizing tail tc] * 1e3}] \
        [dict get $sizing replica resistor l] [expr {[dict get $sizing iref] * 1e6}] [expr {[dict get $sizing irep] * 1e6}]]
    set load [dict get $sizing load]
    set coil [dict get $load spiral]
    lappend lines [format "  output node %.1f fF and %.2f mS a side; spiral %.3f nH (w %g d %.2f nr %d); rppd %s a side" \
        [expr {[dict get $load node_farad] * 1e15}] [expr {[dict get $load node_siemens] * 1e3}] \
        [expr {[dict get $coil inductance] * 1e9}] [dict get $coil w] [dict get $coil d] [dict get $coil nr_r] \
        [expr {[dict exists $load ohm] ? [format "%.1f ohm" [dict get $load ohm]] : "none"}]]
    if {[dict exists $sizing neutraliser]} {
        set neutraliser [dict get $sizing neutraliser]
        lappend lines [format "  neutralisers: cmim %.3f x %.3f um, %.2f fF, %g x the pair's Cgd of %.2f fF at tt, 27 C and full code" \
            [dict get $neutraliser w] [dict get $neutraliser l] [expr {[dict get $neutraliser farad] * 1e15}] \
            [dict get $neutraliser scale] [expr {[dict get $neutraliser cgd] * 1e15}]]
    }
    set input [dict get $sizing input_farad]
    lappend lines [format "  input %.1f to %.1f fF a side over the codes in use, mean %.1f fF" \
        [expr {[dict get $input least] * 1e15}] [expr {[dict get $input greatest] * 1e15}] [expr {[dict get $input mean] * 1e15}]]
    if {[dict exists $sizing bank]} {
        set bank [dict get $sizing bank]
        lappend lines [format "  banks: unit %s, %.2f fF on less off at tt and 27 C (table estimate %.2f fF, target %.2f fF for %.1f fF of spread)" \
            [Describe [dict get $bank unit]] [expr {[dict get $bank unit_farad] * 1e15}] [expr {[dict get $bank estimate] * 1e15}] \
            [expr {[dict get $bank target] * 1e15}] [expr {[dict get $bank spread] * 1e15}]]
        lappend lines [format "  bank table: largest |C_I - C_Q| %.2f units without banks, %.2f units predicted and %.2f units simulated with the table (state %d)" \
            [dict get $bank unbanked] [dict get $bank chosen] [dict get $bank residue] [dict get $bank worst_code]]
    }
    set room [dict get $sizing headroom]
    lappend lines [format "  headroom: least VDS - VDSAT %.1f mV (%s), least tail %.0f mV" [expr {[dict get $room least] * 1e3}] \
        [dict get $room where] [expr {[dict get $room tail] * 1e3}]]
    lappend lines "  predicted (path gains and the extracted filter):"
    dict for {corner figures} [dict get $sizing predicted] {
        lappend lines [format "    %-5s rms phase %.2f deg, rms gain %.3f dB, mean gain %.2f dB, supply %.2f mA" $corner \
            [dict get $figures rms_phase_error_deg] [dict get $figures rms_gain_error_db] \
            [dict get $figures mean_gain_10ghz_db] [dict get $figures supply_current_ma]]
    }
    return [join $lines \n]
}

proc gomid::modulator::Describe {device} {
    return [format "%g/%g um ng %d" [dict get $device w] [dict get $device l] [dict get $device ng]]
}
