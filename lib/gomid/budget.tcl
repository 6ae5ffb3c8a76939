# Output node budget

namespace eval gomid::budget {
    namespace export measure unloaded capacitors sensed operating_lines probe_lines measures parts agree table \
        by_net magic_total junctions compare report

    # The node of the budget, its partner under differential drive, and the nets its wiring meets
    variable node outp
    variable partner outn
    variable grounds {vss vdd}
    variable drains {dip din dqp dqn}

    variable frequency 10e9

    # PSP's op-point values that the budget reads of each cascode
    variable psp {sdint cjd cjs cgdol cgsol gjd gjs}

    # Largest relative difference between the split's sum and the direct measurement, for C and for G
    variable agreement 0.01

    # Largest relative difference of the own extraction's capacitance on the node from Magic's in signoff extract
    variable magic_limit 0.10

    # Rows of the table, in order, with their text
    variable rows {
        junction {cascode drain junctions (PSP cjd and gjd)}
        overlap {cascode gate-drain overlap (PSP cgdol)}
        channel {rest of the cascodes (channel, intrinsic charge)}
        ground {wiring to vss and vdd}
        partner {coupling to outn}
        drains {coupling to the pair drains}
        other {wiring to the sign lines and other nets}
    }
}

proc gomid::budget::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID BUDGET $what] $message
}

# A SPICE value with an optional scale letter, as Magic and gomid write capacitors
proc gomid::budget::Value {word where} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnum]?)$} $word -> mantissa scale]} {
        Fail value "$where: cannot read the value '$word'"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Lines of a netlist with continuations joined and Magic's trailing $ comments cut
proc gomid::budget::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$\s.*$} $line "" line
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Lines of a netlist split into those before the cell's body, the body, and the rest from .ends on
proc gomid::budget::Cell {text cell} {
    set lines [Lines $text]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$start < 0} {
        Fail netlist "the netlist holds no .subckt $cell"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    if {$end < 0} {
        Fail netlist "the netlist ends inside .subckt $cell"
    }
    return [list [lrange $lines 0 $start] [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] [lrange $lines $end end]]
}

# Nodes and model of an X line
proc gomid::budget::Instance {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    if {[llength $nodes] < 2} {
        Fail netlist "cannot read the instance '[join $words]'"
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# The cell without its load: the output spiral (inductor3) with the capacitors that the extraction adds for it, and
# every rppd on the outputs
proc gomid::budget::unloaded {text cell} {
    variable node
    variable partner
    lassign [Cell $text $cell] head body tail
    set kept {}
    set spirals {}
    set dropped {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            lappend kept $line
            continue
        }
        lassign [Instance $words] nodes model
        if {$model eq "inductor3"} {
            lappend spirals [string toupper [string range [lindex $words 0] 1 end]]
            lappend dropped [lindex $words 0]
        } elseif {$model eq "rppd" && ([lindex $nodes 0] in [list $node $partner] || [lindex $nodes 1] in [list $node $partner])} {
            lappend dropped [lindex $words 0]
        } else {
            lappend kept $line
        }
    }

    # the extraction writes each spiral's capacitance as C<suffix>A, B and C
    set body {}
    foreach line $kept {
        set name [string toupper [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[regexp {^C(.+)[ABC]$} $name -> suffix] && $suffix in $spirals} {
            lappend dropped [lindex [regexp -all -inline {\S+} $line] 0]
            continue
        }
        lappend body $line
    }
    return [dict create text "[join [concat $head $body $tail] \n]\n" dropped $dropped]
}

# Capacitors of the cell on the node: name, the other net and the value. A resistor on the node, or a node of
# the net split by wire resistance, stops the budget, which reads the node as one.
proc gomid::budget::capacitors {text cell} {
    variable node
    lassign [Cell $text $cell] head body tail
    set found {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set letter [string toupper [string index [lindex $words 0] 0]]
        if {$letter eq "" || $letter eq "*"} {
            continue
        }
        if {[lsearch -regexp [lrange $words 1 end] "^${node}_"] >= 0} {
            Fail netlist "'$line' names a piece of $node, which wire resistance splits"
        }
        if {$letter eq "R" && $node in [lrange $words 1 2]} {
            Fail netlist "the resistor '$line' lies on $node"
        }
        if {$letter ne "C"} {
            continue
        }
        if {[llength $words] < 4} {
            Fail netlist "cannot read the capacitor '$line'"
        }
        lassign $words name first second word
        set farads [Value $word "capacitor $name"]
        if {$first eq $node && $second ne $node} {
            lappend found [list $name $second $farads]
        } elseif {$second eq $node && $first ne $node} {
            lappend found [list $name $first $farads]
        }
    }
    return $found
}

# The cell with a zero-volt source in series with each transistor's terminal on the node, so that ngspice gives
# each one's current. Returns the text and, per transistor, its name, the terminal on the node (d or s) and the
# source's name.
proc gomid::budget::sensed {text cell} {
    variable node
    lassign [Cell $text $cell] head body tail
    set lines {}
    set devices {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            lappend lines $line
            continue
        }
        lassign [Instance $words] nodes model
        set places [lsearch -all -exact $nodes $node]
        if {![llength $places]} {
            lappend lines $line
            continue
        }
        if {$model ne "sg13_lv_nmos"} {
            Fail netlist "[lindex $words 0] on $node is a device of model $model, neither a cascode nor the load"
        }
        if {$places ni {0 2}} {
            Fail netlist "[lindex $words 0] has its [expr {$places eq {1} ? {gate} : {bulk or more terminals}}] on $node"
        }
        set index [expr {[llength $devices] + 1}]
        set sense "${node}_sense_$index"
        set word [expr {$places + 1}]
        lappend lines [join [lreplace $words $word $word $sense]] "Vsense_$index $node $sense 0"
        lappend devices [dict create name [lindex $words 0] terminal [expr {$places == 0 ? "d" : "s"}] source vsense_$index]
    }
    return [dict create text "[join [concat $head $lines $tail] \n]\n" devices $devices]
}

# Control lines after the operating point: each cascode's junction and overlap capacitance and junction conductance
# on both sides, and whether PSP swapped source and drain, since its op-point values name the sides as it swapped
# them
proc gomid::budget::operating_lines {devices} {
    variable psp
    set lines {}
    set names {}
    foreach device $devices index [lsearch -all $devices *] {
        set base "@n.xdut.[string tolower [dict get $device name]].nsg13_lv_nmos"
        foreach parameter $psp {
            lappend lines "let budget_${parameter}_$index = $base\[$parameter\]"
            lappend names budget_${parameter}_$index
        }
    }
    if {[llength $names]} {
        lappend lines "print [join $names]"
    }
    return $lines
}

# Control lines after the AC run: each cascode's admittance from its source's current, and the voltage of each
# net that a capacitor joins to the node, relative to the node's
proc gomid::budget::probe_lines {devices nets ports frequency} {
    variable node
    set lines {}
    set names {}
    foreach device $devices index [lsearch -all $devices *] {
        lappend lines "let budget_device_$index = i(v.xdut.[dict get $device source]) / v($node)" \
            "let budget_device_farad_$index = imag(budget_device_$index) / (2 * pi * $frequency)" \
            "let budget_device_siemens_$index = real(budget_device_$index)"
        lappend names budget_device_farad_$index budget_device_siemens_$index
    }
    foreach net $nets index [lsearch -all $nets *] {
        if {$net eq "vss"} {
            continue
        }
        set vector [expr {$net in $ports ? "v($net)" : "v(xdut.$net)"}]
        lappend lines "let budget_ratio_$index = $vector / v($node)" \
            "let budget_ratio_real_$index = real(budget_ratio_$index)" \
            "let budget_ratio_imag_$index = imag(budget_ratio_$index)"
        lappend names budget_ratio_real_$index budget_ratio_imag_$index
    }
    if {[llength $names]} {
        lappend lines "print [join $names]"
    }
    return $lines
}

# Names of the measures that the split's run must print
proc gomid::budget::measures {devices nets} {
    set names {out_farad out_siemens}
    variable psp
    foreach device $devices index [lsearch -all $devices *] {
        foreach parameter $psp {
            lappend names budget_${parameter}_$index
        }
        lappend names budget_device_farad_$index budget_device_siemens_$index
    }
    foreach net $nets index [lsearch -all $nets *] {
        if {$net ne "vss"} {
            lappend names budget_ratio_real_$index budget_ratio_imag_$index
        }
    }
    return $names
}

proc gomid::budget::Kind {net} {
    variable grounds
    variable partner
    variable drains
    if {$net in $grounds} {
        return ground
    }
    if {$net eq $partner} {
        return partner
    }
    if {$net in $drains} {
        return drains
    }
    return other
}

# The node's admittance split into parts, each {farad siemens}: the cascodes from their currents less their
# junctions and overlaps at the operating point, and each capacitor from its value and the voltage across it
proc gomid::budget::parts {devices capacitors measured frequency} {
    variable rows
    set omega [expr {2.0 * acos(-1) * $frequency}]
    foreach name [measures $devices [Nets $capacitors]] {
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]} {
            Fail measure "the split's run gives no number for $name"
        }
    }
    set parts {}
    set drawn {}
    foreach {row text} $rows {
        dict set parts $row {0.0 0.0}
        dict set drawn $row 0.0
    }
    foreach device $devices index [lsearch -all $devices *] {
        set swapped [dict get $measured budget_sdint_$index]
        if {$swapped ni {1 -1} && abs(abs($swapped) - 1.0) > 1e-6} {
            Fail measure "PSP gives [dict get $device name] sdint $swapped, neither 1 nor -1"
        }
        set side [dict get $device terminal]
        if {$swapped < 0} {
            set side [expr {$side eq "d" ? "s" : "d"}]
        }
        set junction [dict get $measured budget_cj${side}_$index]
        set overlap [dict get $measured budget_cg${side}ol_$index]
        set leak [dict get $measured budget_gj${side}_$index]
        Add parts junction $junction $leak
        Add parts overlap $overlap 0.0
        Add parts channel [expr {[dict get $measured budget_device_farad_$index] - $junction - $overlap}] \
            [expr {[dict get $measured budget_device_siemens_$index] - $leak}]
    }
    set nets [Nets $capacitors]
    foreach capacitor $capacitors {
        lassign $capacitor name net farads
        set index [lsearch -exact $nets $net]
        if {$net eq "vss"} {
            lassign {0.0 0.0} real imag
        } else {
            set real [dict get $measured budget_ratio_real_$index]
            set imag [dict get $measured budget_ratio_imag_$index]
        }
        set kind [Kind $net]
        Add parts $kind [expr {$farads * (1.0 - $real)}] [expr {$omega * $farads * $imag}]
        dict set drawn $kind [expr {[dict get $drawn $kind] + $farads}]
    }
    set farad 0.0
    set siemens 0.0
    dict for {row part} $parts {
        set farad [expr {$farad + [lindex $part 0]}]
        set siemens [expr {$siemens + [lindex $part 1]}]
    }
    return [dict create parts $parts drawn $drawn total [list $farad $siemens] \
        direct [list [dict get $measured out_farad] [dict get $measured out_siemens]]]
}

proc gomid::budget::Add {partsVar row farad siemens} {
    upvar 1 $partsVar parts
    lassign [dict get $parts $row] before beside
    dict set parts $row [list [expr {$before + $farad}] [expr {$beside + $siemens}]]
}

# Nets that the capacitors join to the node, each once, in order
proc gomid::budget::Nets {capacitors} {
    set nets {}
    foreach capacitor $capacitors {
        if {[lindex $capacitor 1] ni $nets} {
            lappend nets [lindex $capacitor 1]
        }
    }
    return $nets
}

# The split's sum against the direct measurement of the node: C and G each within the agreement
proc gomid::budget::agree {sum direct what} {
    variable agreement
    foreach value $sum reference $direct unit {farad siemens} {
        if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
            Fail agree "$what: cannot compare the $unit of the split, '$value', with the direct '$reference'"
        }
        if {abs($value - $reference) > $agreement * abs($reference)} {
            Fail agree [format "%s: the split sums to %.4g %s, the direct measurement gives %.4g (more than %g %% apart)" \
                $what $value $unit $reference [expr {$agreement * 100}]]
        }
    }
    return [expr {abs([lindex $sum 0] - [lindex $direct 0]) / abs([lindex $direct 0])}]
}

# The budget as a Markdown table: one column pair a netlist, then the sums and the direct measurements
proc gomid::budget::table {budgets} {
    variable rows
    set labels [dict keys $budgets]
    set head "| part, outp | [join [lmap label $labels {format "%s C (fF) | %s G (mS)" $label $label}] { | }] |"
    set rule "|---|[string repeat ---:| [expr {2 * [llength $labels]}]]"
    set lines [list $head $rule]
    foreach {row text} $rows {
        set cells {}
        foreach label $labels {
            lassign [dict get $budgets $label parts $row] farad siemens
            lappend cells [format %.1f [expr {$farad * 1e15}]] [format %.3f [expr {$siemens * 1e3}]]
        }
        lappend lines "| $text | [join $cells { | }] |"
    }
    foreach {key text} {total {sum of the parts} direct {node measured directly (node_deck)}} {
        set cells {}
        foreach label $labels {
            lassign [dict get $budgets $label $key] farad siemens
            lappend cells [format %.1f [expr {$farad * 1e15}]] [format %.3f [expr {$siemens * 1e3}]]
        }
        lappend lines "| $text | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Capacitance on the node's net in a netlist of Magic's, by the net at the other end. Nodes of the net that a
# resistance run splits off (outp_n1, outp.t2) count as the net, and a capacitor between two of them not at all.
proc gomid::budget::by_net {text cell} {
    variable node
    lassign [Cell $text $cell] head body tail
    set pattern "^${node}(\[._\]\[a-z\]*\[0-9\]+)?\$"
    set nets {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "C"} {
            continue
        }
        if {[llength $words] < 4} {
            Fail netlist "cannot read the capacitor '$line'"
        }
        lassign $words name first second word
        set farads [Value $word "capacitor $name"]
        set inside [expr {[regexp $pattern $first] + [regexp $pattern $second]}]
        if {$inside == 1} {
            set other [expr {[regexp $pattern $first] ? $second : $first}]
            dict set nets $other [expr {([dict exists $nets $other] ? [dict get $nets $other] : 0.0) + $farads}]
        }
    }
    if {![dict size $nets]} {
        Fail netlist "no capacitor of .subckt $cell lies on $node"
    }
    return $nets
}

# Total capacitance on the node's net, to ground and to every other net
proc gomid::budget::magic_total {text cell} {
    return [tcl::mathop::+ {*}[dict values [by_net $text $cell]]]
}

# Junction area (m2) and perimeter (m) of the transistors' terminals on the node, from their ad, as, pd and ps
proc gomid::budget::junctions {text cell} {
    variable node
    lassign [Cell $text $cell] head body tail
    set area 0.0
    set perimeter 0.0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            continue
        }
        lassign [Instance $words] nodes model
        if {![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            continue
        }
        foreach place {0 2} side {d s} {
            if {[lindex $nodes $place] ne $node} {
                continue
            }
            set sizes {}
            foreach word $words {
                if {[regexp -nocase {^(a[ds]|p[ds])=(\S+)$} $word -> key value]} {
                    dict set sizes [string tolower $key] [Value $value "[lindex $words 0] $key"]
                }
            }
            if {![dict exists $sizes a$side] || ![dict exists $sizes p$side]} {
                Fail netlist "[lindex $words 0] gives no a$side and p$side on $node"
            }
            set area [expr {$area + [dict get $sizes a$side]}]
            set perimeter [expr {$perimeter + [dict get $sizes p$side]}]
        }
    }
    return [list $area $perimeter]
}

# The own extraction's capacitance on the node against Magic's: the relative difference, and whether it is within
# the limit
proc gomid::budget::compare {own magic} {
    variable magic_limit
    if {![string is double -strict $own] || ![string is double -strict $magic] || $magic <= 0 || $own < 0} {
        Fail compare "cannot compare the capacitances '$own' and '$magic'"
    }
    set difference [expr {($own - $magic) / $magic}]
    return [dict create difference $difference within [expr {abs($difference) <= $magic_limit}]]
}

# The study's page: the conditions, the table, the drawn values behind the wiring rows, the sizing's figures and
# the comparison with Magic
proc gomid::budget::report {budgets modulator point magic source commit} {
    variable frequency
    variable node
    variable partner
    variable magic_limit
    dict with point {}
    set lines [list "# Output node budget" "" \
        "Written by gomid budget (make node-budget) from $source on commit $commit. Do not edit." "" \
        [format "Node %s at %s, %s C and %s V, full code on the I path and the Q path at code 0, both signs 1, at %g GHz.\
            %s and %s are driven in antiphase from the supply, and the load (spiral and rppd) is taken out of each netlist." \
            $node $corner $temperature $vdd [expr {$frequency / 1e9}] $node $partner] "" \
        [table $budgets] ""]
    set notes {}
    dict for {label budget} $budgets {
        set drawn [dict get $budget drawn]
        if {[dict get $drawn partner] > 0 || [dict get $drawn drains] > 0 || [dict get $drawn ground] > 0} {
            lappend notes [format "The %s draws %.1f fF to vss and vdd, %.1f fF to %s (twice that under antiphase drive), %.1f fF to the pair drains and %.1f fF to other nets." \
                $label [expr {[dict get $drawn ground] * 1e15}] [expr {[dict get $drawn partner] * 1e15}] $partner \
                [expr {[dict get $drawn drains] * 1e15}] [expr {[dict get $drawn other] * 1e15}]]
        }
    }
    set load [dict get $modulator load]
    set wiring [expr {[dict exists $load wiring_farad] ? [dict get $load wiring_farad] : 0.0}]
    lappend notes [format "The sizing holds node_farad %.1f fF, of it wiring_farad %.1f fF, and node_siemens %.3f mS, measured at the centre frequency on the netlists with their spiral." \
        [expr {[dict get $load node_farad] * 1e15}] [expr {$wiring * 1e15}] [expr {[dict get $load node_siemens] * 1e3}]]
    lappend lines {*}$notes "" "## Against Magic" "" \
        "Capacitors on $node by the net at their other end, in the own extraction without the spiral's model capacitance\
        and in Magic's netlist from signoff extract of the same layout without its spiral ([dict get $magic file]):" "" \
        "| net | own extraction (fF) | Magic, signoff extract (fF) |" "|---|---:|---:|"
    set own [dict get $magic own]
    set theirs [dict get $magic theirs]
    set inside {0.0 0.0}
    foreach net [lsort -unique [concat [dict keys $own] [dict keys $theirs]]] {
        set values [lmap nets [list $own $theirs] {expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}}]
        if {$net in [dict get $magic ports]} {
            lappend lines [format "| %s | %.2f | %.2f |" $net {*}[lmap value $values {expr {$value * 1e15}}]]
        } else {
            set inside [lmap value $values sum $inside {expr {$value + $sum}}]
        }
    }
    set totals [lmap nets [list $own $theirs] {tcl::mathop::+ {*}[dict values $nets]}]
    lappend lines [format "| nets inside the cell | %.2f | %.2f |" {*}[lmap value $inside {expr {$value * 1e15}}]] \
        [format "| total | %.2f | %.2f |" {*}[lmap value $totals {expr {$value * 1e15}}]] "" \
        [format "The own extraction is %+.1f %% from Magic's (limit %g %%, %s). The cascodes' junctions on %s have %.1f pm2 and %.1f um in the own extraction and %.1f pm2 and %.1f um in Magic's." \
            [expr {[dict get $magic compared difference] * 100}] [expr {$magic_limit * 100}] \
            [expr {[dict get $magic compared within] ? "within" : "outside"}] $node \
            [expr {[lindex [dict get $magic own_junctions] 0] * 1e12}] [expr {[lindex [dict get $magic own_junctions] 1] * 1e6}] \
            [expr {[lindex [dict get $magic their_junctions] 0] * 1e12}] [expr {[lindex [dict get $magic their_junctions] 1] * 1e6}]] ""
    return [join $lines \n]
}

# The node's budget of each netlist (label to text) at one point: the cell without its load measured as it is and
# with its cascodes sensed, extra appended to each cell file (the banks), the sum checked against the direct value
proc gomid::budget::measure {spec sizing point netlists cell extra folder modelfile} {
    variable frequency
    variable node
    set jobs {}
    set found {}
    dict for {label text} $netlists {
        set bare [unloaded $text $cell]
        set capacitors [capacitors [dict get $bare text] $cell]
        set sensed [sensed [dict get $bare text] $cell]
        set devices [dict get $sensed devices]
        set plain [file join $folder ${label}_unloaded.spice]
        set probed [file join $folder ${label}_sensed.spice]
        gomid::netlist::write_file $plain "[dict get $bare text]$extra"
        gomid::netlist::write_file $probed "[dict get $sensed text]$extra"
        set nets [Nets $capacitors]
        set ports [lrange [regexp -all -inline {\S+} [lindex [Cell [dict get $bare text] $cell] 0 end]] 2 end]
        lappend jobs [dict create name budget/${label}_direct measures {out_farad out_siemens} \
            deck [gomid::modulator::node_deck $spec $sizing $point $plain $modelfile $frequency]]
        lappend jobs [dict create name budget/${label}_split measures [measures $devices $nets] \
            deck [gomid::modulator::node_deck $spec $sizing $point $probed $modelfile $frequency \
                [operating_lines $devices] [probe_lines $devices $nets $ports $frequency]]]
        dict set found $label [dict create devices $devices capacitors $capacitors dropped [dict get $bare dropped]]
        puts "budget: $label without [expr {[llength [dict get $bare dropped]] ? [join [dict get $bare dropped] {, }] : {a load}}];\
            [llength $devices] cascodes and [llength $capacitors] capacitors on $node"
    }
    set results [gomid::ngspice::run $jobs]
    set budgets {}
    dict for {label parts} $found {
        set budget [parts [dict get $parts devices] [dict get $parts capacitors] \
            [dict get $results budget/${label}_split measures] $frequency]
        set direct [dict get $results budget/${label}_direct measures]
        dict set budget direct [list [dict get $direct out_farad] [dict get $direct out_siemens]]
        agree [dict get $budget total] [dict get $budget direct] $label
        dict set budgets $label $budget
    }
    return $budgets
}
