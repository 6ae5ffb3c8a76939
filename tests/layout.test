# Layout of quad_filter and the own extraction

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
package require json
lappend auto_path [file join $root lib]
package require gomid

# Run a tool from a folder, its output kept; a missing tool is an error, never a skip
proc run_tool {folder args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not installed"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # The kit's PyCell library writes its preprocessed sources to the temporary folder, so each run gets its own
    set ::env(TMPDIR) [file join $folder tmp]
    file mkdir $::env(TMPDIR)
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

proc python {} {
    if {[info exists ::env(PYTHON_EXE)]} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc draw {folder sizing} {
    file mkdir [file join $folder build gds]
    run_tool $folder klayout -zz -r [file join $::root layout quad_filter.py] \
        -rd params=$sizing -rd out=[file join $folder build gds quad_filter.gds]
}

proc extract {folder sizing args} {
    file mkdir [file join $folder build extract]
    run_tool $folder [python] [file join $::root layout extract.py] [file join $folder build gds quad_filter.gds] \
        $sizing [file join $folder build extract quad_filter.spice] {*}$args
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a description with one piece of its text replaced, which must occur exactly once
proc variant {description path from to} {
    set text [read_text $description]
    if {[llength [regexp -all -inline -indices $from $text]] != 1} {
        error "'$from' is not found once in $description"
    }
    regsub $from $text $to text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Resistance between two nodes through the netlist's R lines, by nodal analysis of the nodes joined to them
proc effective_resistance {text from to} {
    set links {}
    foreach {- a b ohms} [regexp -all -inline -line {^R\S* (\S+) (\S+) (\S+)$} $text] {
        if {![string is double -strict $ohms] || $ohms <= 0} {
            error "resistor $a $b has the value '$ohms'"
        }
        lappend links $a $b $ohms
    }
    set nodes [list $to]
    for {set grown 1} {$grown} {} {
        set grown 0
        foreach {a b ohms} $links {
            if {($a in $nodes) != ($b in $nodes)} {
                lappend nodes [expr {$a in $nodes ? $b : $a}]
                set grown 1
            }
        }
    }
    if {$from ni $nodes} {
        error "no resistor path joins $from to $to"
    }

    # conductance matrix with the node 'to' grounded, one amp into 'from'
    set free [lrange $nodes 1 end]
    set size [llength $free]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach {a b ohms} $links {
        set i [lsearch -exact $free $a]
        set j [lsearch -exact $free $b]
        if {$i < 0 && $j < 0} {
            continue
        }
        foreach {p q} [list $i $j $j $i] {
            if {$p >= 0} {
                lset matrix $p $p [expr {[lindex $matrix $p $p] + 1.0 / $ohms}]
                if {$q >= 0} {
                    lset matrix $p $q [expr {[lindex $matrix $p $q] - 1.0 / $ohms}]
                }
            }
        }
    }
    lset matrix [lsearch -exact $free $from] $size 1.0

    # solve by Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach x [lindex $matrix $row] y [lindex $matrix $column] {
                lappend updated [expr {$x - $factor * $y}]
            }
            lset matrix $row $updated
        }
    }
    set index [lsearch -exact $free $from]
    return [expr {[lindex $matrix $index $size] / [lindex $matrix $index $index]}]
}

# The node of an output's R2 head and of its C2 top plate in the extracted netlist
proc output_tower {text output middle} {
    set head {}
    foreach {line a b} [regexp -all -inline -line {^X\S+ (\S+) (\S+) vss rppd .*$} $text] {
        foreach {near far} [list $a $b $b $a] {
            if {[regexp "^${output}(_|\$)" $near] && [regexp "^${middle}(_|\$)" $far]} {
                lappend head $near
            }
        }
    }
    set plate {}
    foreach {line top} [regexp -all -inline -line {^X\S+ (\S+) \S+ cap_cmim .*$} $text] {
        if {[regexp "^${output}(_|\$)" $top]} {
            lappend plate $top
        }
    }
    if {[llength $head] != 1 || [llength $plate] != 1} {
        error "$output: R2 heads '$head', C2 plates '$plate'"
    }
    return [list $head $plate]
}

# The schematic as gomid writes it, from the same sizing
proc schematic {sizing path} {
    set channel [open $sizing]
    set data [json::json2dict [read $channel]]
    close $channel
    set spiral [dict get $data spiral]
    set design [dict create \
        stage1 [dict get $data stage1] \
        stage2 [dict get $data stage2] \
        spiral [dict create w [dict get $spiral w_um] s [dict get $spiral s_um] d [dict get $spiral d_um] \
            nr_r [dict get $spiral nr_r]]]
    set channel [open $path w]
    puts -nonewline $channel [gomid::netlist::quad_filter $design [file tail $sizing]]
    close $channel
    return $data
}

set folder [makeDirectory layout_legal]
set legal [file join $cases legal.json]

test layout-floor-1 {a spiral under the PCell's least diameter is refused, not drawn larger} -body {
    puts "layout: drawing the example sizing, whose d is under the PCell's floor"
    set below [makeDirectory layout_below]
    lassign [draw $below [file join $cases below_floor.json]] status output
    list $status [regexp {d=55 um is under 97.82 um} $output] [file exists [file join $below build gds quad_filter.gds]]
} -result {1 1 0}

test layout-draw-1 {a legal sizing is drawn} -body {
    puts "layout: drawing [file tail $legal]"
    lassign [draw $folder $legal] status output
    list $status [file exists [file join $folder build gds quad_filter.gds]]
} -result {0 1}

set magic [file join $folder build extract magic]

test layout-extract-1 {the own extraction holds Magic's devices and each spiral once} -body {
    puts "layout: extracting with Magic"
    lassign [extract $folder $legal --keep $magic] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set text [read_text [file join $folder build extract quad_filter.spice]]
    list [regexp -line {^\.subckt quad_filter inp inn ip qp in qn bias_i bias_q vss$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ vss rppd l=0\.6u w=3u postsim=1$} $text] \
        [regexp -all -line {^X\S+ \S+ \S+ cap_cmim } $text] \
        [regexp -line {^XLI ip_t\d+ bias_i_t\d+ in_t\d+ vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -line {^XLQ qp_t\d+ bias_q_t\d+ qn_t\d+ vss inductor3 w=6u s=2\.1u d=70u nr_r=2 cpar=0$} $text] \
        [regexp -all -line {^CL[IQ][AB] \S+ vss 15\.2f$} $text] \
        [regexp -all -line {^CL[IQ]C bias_[iq]_t\d+ vss 30\.4f$} $text]
} -result {1 8 8 1 1 4 2}

test layout-resistance-1 {the extraction holds the wiring's resistors, and the four output towers agree} -body {
    set text [read_text [file join $folder build extract quad_filter.spice]]
    set resistors [regexp -all -line {^R\S* \S+ \S+ \S+$} $text]
    set towers {}
    foreach {output middle} {ip a0 qp a1 in a2 qn a3} {
        lappend towers [effective_resistance $text {*}[output_tower $text $output $middle]]
    }
    puts "layout: $resistors resistors, R2 head to C2 plate [lmap ohms $towers {format %.3f $ohms}] ohm"
    list [expr {$resistors >= 16}] [expr {([tcl::mathfunc::max {*}$towers] - [tcl::mathfunc::min {*}$towers]) \
        < 0.01 * [tcl::mathfunc::min {*}$towers]}]
} -result {1 1}

test layout-resistance-2 {R2's output tower matches a hand count of its cuts and squares within 20 %} -body {
    puts "layout: counting R2's output tower in the drawn layout"
    lassign [run_tool $folder [python] [file join $cases tower_count.py] [file join $folder build gds quad_filter.gds]] status count
    if {$status || ![regexp -line {^ohm (\S+)$} $count -> hand]} {
        error "hand count failed: $count"
    }
    set text [read_text [file join $folder build extract quad_filter.spice]]
    set extracted [effective_resistance $text {*}[output_tower $text ip a0]]
    puts "$count\nlayout: hand count [format %.3f $hand] ohm, extraction [format %.3f $extracted] ohm"
    expr {abs($extracted / $hand - 1.0) < 0.2}
} -result 1

test layout-deck-1 {a garbled resistor in Magic's resistance deck fails} -body {
    set garbled [makeDirectory layout_garbled_deck]
    file delete -force [file join $garbled magic]
    file copy $magic [file join $garbled magic]
    set deck [file join $garbled magic resistance resistance.spice]
    set text [read_text $deck]
    regsub -line {^(R\S* \S+ \S+ )\S+$} $text {\1three} text
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    file mkdir [file join $garbled build gds]
    lassign [extract $garbled $legal --reuse [file join $garbled magic]] status output
    list $status [regexp {cannot read the value 'three'} $output] [file exists [file join $garbled build extract quad_filter.spice]]
} -result {1 1 0}

test layout-deck-2 {a missing resistance deck fails} -body {
    set missing [makeDirectory layout_missing_deck]
    file delete -force [file join $missing magic]
    file copy $magic [file join $missing magic]
    file delete [file join $missing magic resistance resistance.spice]
    lassign [extract $missing $legal --reuse [file join $missing magic]] status output
    list $status [regexp {Magic left no \S*resistance.spice} $output] [file exists [file join $missing build extract quad_filter.spice]]
} -result {1 1 0}

test layout-deck-3 {a net that Magic names otherwise in its capacitance run is paired by its devices} -body {
    set renamed [makeDirectory layout_renamed_net]
    file delete -force [file join $renamed magic]
    file copy $magic [file join $renamed magic]
    set deck [file join $renamed magic capacitance capacitance.spice]
    set ext [file join $renamed magic capacitance quad_filter.ext]
    if {![regexp {\m(a_[n0-9_]+#)} [read_text $deck] -> net]} {
        error "no unlabelled net in $deck"
    }
    foreach path [list $deck $ext] {
        set text [string map [list $net renamed_net#] [read_text $path]]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    lassign [extract $renamed $legal --reuse [file join $renamed magic]] status output
    if {$status} {
        error "extraction failed: $output"
    }
    list [string equal [read_text [file join $renamed build extract quad_filter.spice]] \
        [read_text [file join $folder build extract quad_filter.spice]]] \
        [string first renamed_net [read_text [file join $renamed build extract quad_filter.spice]]]
} -result {1 -1}

test layout-deck-4 {a device that Magic's two runs see with other sizes fails} -body {
    set changed [makeDirectory layout_changed_device]
    file delete -force [file join $changed magic]
    file copy $magic [file join $changed magic]
    set deck [file join $changed magic capacitance capacitance.spice]
    set text [read_text $deck]
    if {[regsub -line {^(X\S+ .* cap_cmim .*\ml=)(\S+)} $text {\1999u} text] != 1} {
        error "no cmim in $deck"
    }
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [extract $changed $legal --reuse [file join $changed magic]] status output
    list $status [regexp {capacitance and resistance runs disagree on the devices} $output] \
        [file exists [file join $changed build extract quad_filter.spice]]
} -result {1 1 0}

test layout-describe-1 {a device count one off Magic's, either way, fails} -body {
    set counted [makeDirectory layout_device_count]
    set result {}
    foreach count {15 17} {
        set description [variant $legal [file join $counted devices_$count.json] {"devices": 16} "\"devices\": $count"]
        lassign [extract $counted $description --reuse $magic] status output
        lappend result $status [regexp "Magic found 16 devices in quad_filter, not $count" $output] \
            [file exists [file join $counted build extract quad_filter.spice]]
    }
    set result
} -result {1 1 0 1 1 0}

test layout-describe-2 {a description with one spiral fewer than the layout fails before Magic runs} -body {
    set fewer [makeDirectory layout_spiral_count]
    file mkdir [file join $fewer build gds]
    file copy -force [file join $folder build gds quad_filter.gds] [file join $fewer build gds quad_filter.gds]
    set description [variant $legal [file join $fewer one_spiral.json] {,\s*\{\s*"name": "XLQ"[^\}]*\}} {}]
    lassign [extract $fewer $description --keep [file join $fewer magic]] status output
    list $status [regexp {quad_filter holds 2 spirals, not 1} $output] [file exists [file join $fewer magic capacitance magic.log]] \
        [file exists [file join $fewer build extract quad_filter.spice]]
} -result {1 1 0 0}

test layout-describe-3 {a spiral on a net that is no port, or a missing device count, fails} -body {
    set wrong [makeDirectory layout_wrong_description]
    set result {}
    foreach {name from to message} {
        tap {"tap": "bias_q"} {"tap": "bias_x"} {puts spiral XLQ on bias_x, which no port is}
        count {"devices": 16,} {} {cannot read the description .*KeyError\('devices'\)}
    } {
        set description [variant $legal [file join $wrong $name.json] $from $to]
        lassign [extract $wrong $description --reuse $magic] status output
        lappend result $status [regexp $message $output] [file exists [file join $wrong build extract quad_filter.spice]]
    }
    set result
} -result {1 1 0 1 1 0}

test layout-describe-4 {the middle nets are named only for a description that asks for quad_filter's naming} -body {
    set plain [makeDirectory layout_plain_names]
    set description [variant $legal [file join $plain plain.json] {,\s*"quad_filter_middles": \{[^\}]*\}[^\}]*\}} {}]
    lassign [extract $plain $description --reuse $magic] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set result {}
    foreach path [list [file join $folder build extract quad_filter.spice] [file join $plain build extract quad_filter.spice]] {
        set resistors [lsearch -all -inline -regexp [split [read_text $path] \n] {^X\S+ \S+ \S+ vss rppd }]
        lappend result [llength [lsearch -all -regexp $resistors {\ma[0-3](_t\d+)? }]] \
            [llength [lsearch -all -regexp $resistors {\ma_\S+ }]]
    }
    set result
} -result {8 0 0 8}

# The hand-made deck of parallel fingers, through the extraction with --reuse
proc merge_case {folder description {source {}}} {
    if {$source eq ""} {
        set source [file join $::cases merge]
    }
    run_tool $folder [python] [file join $::root layout extract.py] [file join $folder none.gds] $description \
        [file join $folder merge_case.spice] --reuse $source
}

test layout-merge-1 {parallel fingers merge with their sums, a turned finger among them, and the grounded and the shorted dummy are left out} -body {
    set merging [makeDirectory layout_merge]
    puts "layout: merging the hand-made deck of tests/cases/layout/merge"
    lassign [merge_case $merging [file join $cases merge.json]] status output
    if {$status} {
        error "extraction failed: $output"
    }
    puts $output
    set text [read_text [file join $merging merge_case.spice]]
    list [regexp {Magic found 7 devices and fingers besides 2 dummy fingers; the description holds 7} $output] \
        [regexp -line {^X0 d_t0 g s vss sg13_lv_nmos ad=1\.6p pd=9\.5u as=1\.1p ps=7u w=6u l=0\.13u ng=3$} $text] \
        [regexp -line {^X3 d_t0 h s vss sg13_lv_nmos ad=0\.5p pd=3u as=0\.4p ps=2\.5u w=2u l=0\.13u$} $text] \
        [regexp -line {^X4 d_t1 g s vss sg13_lv_nmos ad=0\.5p pd=3u as=0\.4p ps=2\.5u w=2u l=0\.13u$} $text] \
        [regexp -line {^X5 h g h vss sg13_lv_nmos ad=0\.5p pd=3u as=0\.5p ps=3u w=4u l=0\.13u ng=2$} $text] \
        [regexp -all -line {^X} $text] [regexp -all -line {^X\S+ .* m=} $text] \
        [regexp -line {^\* 7 MOS fingers in 4 instances, .*2 dummy fingers left out \(every terminal on vss, or drain, gate and source on one net\)$} $text]
} -result {1 1 1 1 1 4 0 1}

test layout-merge-2 {the device count leaves the dummy out, and one off either way fails} -body {
    set counting [makeDirectory layout_merge_count]
    set result {}
    foreach count {6 8} {
        set description [variant [file join $cases merge.json] [file join $counting merge_$count.json] \
            {"devices": 7} "\"devices\": $count"]
        lassign [merge_case $counting $description] status output
        lappend result $status [regexp "Magic found 7 devices in merge_case, not $count" $output] \
            [file exists [file join $counting merge_case.spice]]
    }
    set result
} -result {1 1 0 1 1 0}

test layout-merge-4 {the fingers of one device on two nodes of a resistive net are written as shares of the device} -body {
    set sharing [makeDirectory layout_merge_shares]
    set description [variant [file join $cases merge.json] [file join $sharing shares.json] \
        {"resistive_nets": \["d"\]} {"resistive_nets": ["d"], "multi_finger": [{"gate": "g", "net": "d", "fingers": 4}]}]
    lassign [merge_case $sharing $description] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set text [read_text [file join $sharing merge_case.spice]]
    # each share times its m adds up to the drawn sums: 0.75 x 2.1333 + 0.25 x 2 = 2.1 pm2 of drain
    list [regexp -line {^X0 d_t0 g s vss sg13_lv_nmos ad=2\.13333333p pd=12\.6666667u as=1\.46666667p ps=9\.33333333u w=8u l=0\.13u ng=4 m=0\.75$} $text] \
        [regexp -line {^X4 d_t1 g s vss sg13_lv_nmos ad=2p pd=12u as=1\.6p ps=10u w=8u l=0\.13u ng=4 m=0\.25$} $text] \
        [regexp -line {^X3 d_t0 h s vss sg13_lv_nmos ad=0\.5p pd=3u as=0\.4p ps=2\.5u w=2u l=0\.13u$} $text] \
        [regexp -all -line {^X\S+ .* m=} $text]
} -result {1 1 1 2}

test layout-merge-5 {a multi-finger device of another finger count, on a net without resistance, or garbled fails} -body {
    set refusing [makeDirectory layout_merge_shares_wrong]
    set result {}
    foreach {name entry message} {
        five {{"gate": "g", "net": "d", "fingers": 5}} {has 4 fingers in Magic's deck, not 5}
        plain {{"gate": "g", "net": "s", "fingers": 4}} {lists a multi_finger device with gate 'g', net 's'}
        garbled {{"gate": "g", "net": "d", "fingers": "four"}} {lists a multi_finger device with gate 'g', net 'd' and 'four'}
        absent {{"gate": "s", "net": "d", "fingers": 2}} {no device of Magic's has its gate on s and a terminal on d}
    } {
        set description [variant [file join $cases merge.json] [file join $refusing $name.json] \
            {"resistive_nets": \["d"\]} "\"resistive_nets\": \[\"d\"\], \"multi_finger\": \[$entry\]"]
        lassign [merge_case $refusing $description] status output
        lappend result $name $status [string match "*$message*" $output]
        file delete -force [file join $refusing merge_case.spice]
    }
    set result
} -result {five 1 1 plain 1 1 garbled 1 1 absent 1 1}

test layout-merge-3 {a garbled junction area of a finger fails} -body {
    set garbled [makeDirectory layout_merge_garbled]
    file delete -force [file join $garbled magic]
    file copy [file join $cases merge] [file join $garbled magic]
    set deck [file join $garbled magic capacitance capacitance.spice]
    set text [read_text $deck]
    if {[regsub -line {^(X1 .* ad=)0\.5p} $text {\1half} text] != 1} {
        error "no X1 in $deck"
    }
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [merge_case $garbled [file join $cases merge.json] [file join $garbled magic]] status output
    list $status [regexp {cannot read the value 'half'} $output] [file exists [file join $garbled merge_case.spice]]
} -result {1 1 0}

set chosen [file join $folder build resistive]

test layout-resistive-1 {resistive_nets gives wire resistance to the nets it names alone, the same as the full run} -body {
    puts "layout: extracting with Magic, wire resistance on ip and in only"
    set description [variant $legal [file join $folder ipin.json] {"devices": 16,} \
        "\"devices\": 16,\n  \"resistive_nets\": \[\"ip\", \"in\"\],"]
    file mkdir $chosen
    lassign [run_tool $folder [python] [file join $root layout extract.py] [file join $folder build gds quad_filter.gds] \
        $description [file join $chosen quad_filter.spice] --keep [file join $chosen magic]] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set text [read_text [file join $chosen quad_filter.spice]]
    set full [read_text [file join $folder build extract quad_filter.spice]]
    set nets {}
    foreach {- a b} [regexp -all -inline -line {^R\S* (\S+) (\S+) \S+$} $text] {
        foreach node [list $a $b] {
            regsub {_[tn]\d+$} $node {} net
            dict incr nets $net
        }
    }
    set mine [lsort [lmap {- line} [regexp -all -inline -line {^R\S* ((?:ip|in)(?:_\S+)? .*)$} $text] {set line}]]
    set theirs [lsort [lmap {- line} [regexp -all -inline -line {^R\S* ((?:ip|in)(?:_\S+)? .*)$} $full] {set line}]]
    regexp -line {^\* wire resistors .*\((\S+) fF\)$} $text -> farads
    regexp -line {^\* wire resistors .*\((\S+) fF\)$} $full -> all
    puts "layout: [llength $mine] resistors on ip and in, $farads fF against $all fF of the full run"
    list [regexp -line {^\* wire resistance on ip in only$} $text] [lsort [dict keys $nets]] \
        [expr {[llength $mine] > 0 && $mine eq $theirs}] [expr {$farads == $all}] \
        [regexp -all -line {^X\S+ \S+ \S+ vss rppd } $text] [regexp -all -line {^X\S+ \S+ \S+ cap_cmim } $text] \
        [regexp -line {^XLQ qp bias_q qn vss inductor3 } $text]
} -result {1 {in ip} 1 1 8 8 1}

test layout-resistive-2 {a net in resistive_nets that no label names fails before Magic runs} -body {
    set nowhere [makeDirectory layout_resistive_nonet]
    set description [variant $legal [file join $nowhere nonet.json] {"devices": 16,} \
        "\"devices\": 16,\n  \"resistive_nets\": \[\"ip\", \"nonet\"\],"]
    file mkdir [file join $nowhere build extract]
    lassign [run_tool $nowhere [python] [file join $root layout extract.py] [file join $folder build gds quad_filter.gds] \
        $description [file join $nowhere build extract quad_filter.spice] --keep [file join $nowhere magic]] status output
    list $status [regexp {no label of quad_filter in \S+ names nonet, which resistive_nets asks for} $output] \
        [file exists [file join $nowhere magic capacitance magic.log]] \
        [file exists [file join $nowhere build extract quad_filter.spice]]
} -result {1 1 0 0}

test layout-resistive-3 {Magic's runs without the asked net, or with resistors on other nets, fail} -body {
    set reused [makeDirectory layout_resistive_reuse]
    set result {}
    foreach {name nets message magic} [list \
        nonet {"ip", "nonet"} {no net of Magic's is named nonet, which resistive_nets asks for} [file join $chosen magic] \
        full {"ip", "in"} {puts wire resistors on .*, which resistive_nets leaves out} $magic] {
        set description [variant $legal [file join $reused $name.json] {"devices": 16,} \
            "\"devices\": 16,\n  \"resistive_nets\": \[$nets\],"]
        lassign [run_tool $reused [python] [file join $root layout extract.py] none.gds $description \
            [file join $reused $name.spice] --reuse $magic] status output
        lappend result $status [regexp $message $output] [file exists [file join $reused $name.spice]]
    }
    set result
} -result {1 1 0 1 1 0}

test layout-resistive-4 {a resistive_nets that is no list of lower-case nets, or that holds vss, is refused} -body {
    set refused [makeDirectory layout_resistive_refused]
    set result {}
    foreach {name value message} {
        word {"ip"} {lists the resistive_nets}
        upper {["IP"]} {lists the resistive_nets}
        ground {["ip", "vss"]} {asks for wire resistance on vss}
    } {
        set description [variant $legal [file join $refused $name.json] {"devices": 16,} \
            "\"devices\": 16,\n  \"resistive_nets\": $value,"]
        lassign [extract $refused $description --reuse $magic] status output
        lappend result $status [regexp $message $output] [file exists [file join $refused build extract quad_filter.spice]]
    }
    set result
} -result {1 1 0 1 1 0 1 1 0}

test layout-extract-2 {the extraction of a missing layout fails} -body {
    set empty [makeDirectory layout_missing]
    lassign [extract $empty $legal] status output
    list $status [file exists [file join $empty build extract quad_filter.spice]]
} -result {1 0}

test layout-extract-3 {the extraction with a garbled sizing fails} -body {
    set garbled [makeDirectory layout_garbled]
    file mkdir [file join $garbled build gds]
    file copy -force [file join $folder build gds quad_filter.gds] [file join $garbled build gds quad_filter.gds]
    lassign [extract $garbled [file join $cases garbled.json]] status output
    list $status [file exists [file join $garbled build extract quad_filter.spice]]
} -result {1 0}

test layout-signoff-1 {the machine's drc, lvs and pex pass} -body {
    puts "layout: signoff drc, lvs and pex"
    file mkdir [file join $folder cells] [file join $folder models]
    schematic $legal [file join $folder cells quad_filter.spice]
    file copy -force [file join $cases spiral_stub.inc] [file join $folder models spiral.inc]
    set channel [open [file join $folder layout.toml] w]
    puts $channel {kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 1.2
temp = 27
[[corner]]
name = "slow"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 125
[[corner]]
name = "fast"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.32
temp = -40
[library]
cells = ["quad_filter"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
[[cell]]
name = "quad_filter"
extracted = "build/extract/quad_filter.spice"
parasitics = "rc"
[spice]
include = ["models/spiral.inc"]}
    close $channel
    set here [pwd]
    cd $folder
    lassign [run_tool $folder signoff run layout.toml --only drc,lvs,pex] status output
    cd $here
    puts $output
    lmap check {drc lvs pex} {regexp -line "^PASS +$check " $output}
} -result {1 1 1}

# The flow's modulator, which CI draws and extracts before the tests
test layout-repeat-1 {two extractions of the flow's modulator drawing at once, in unlike environments and folders, give one deck} -body {
    set gds [file join $root build xband gds vector_modulator.gds]
    set description [file join $root build xband design vector_modulator.json]
    foreach file [list $gds $description] {
        if {![file exists $file]} {
            error "$file is missing: the flow has not drawn the modulator"
        }
    }
    set folder [makeDirectory layout_repeat]
    set ::env(PDK) ihp-sg13g2
    set channels {}
    # the second run with a long variable more, another TMPDIR and a longer folder name, which moved Magic's heap
    # and its deck before it ran in an environment and a folder of its own
    set runs {run1 run2_in_a_longer_folder}
    set settings [list {} [list FOO=[string repeat y 3000] TMPDIR=/var/tmp]]
    foreach run $runs setting $settings {
        file mkdir [file join $folder $run]
        lappend channels [open |[list env {*}$setting [python] [file join $root layout extract.py] $gds $description \
            [file join $folder $run vector_modulator.spice] --keep [file join $folder $run magic] 2>@1]]
    }
    puts "layout: extracting the modulator twice at once"
    foreach channel $channels run $runs {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "extraction $run failed: $output $message"
        }
    }
    set decks [lmap run $runs {read_text [file join $folder $run vector_modulator.spice]}]
    list [expr {[lindex $decks 0] eq [lindex $decks 1]}] [regexp -all -line {^R} [lindex $decks 0]]
} -match regexp -result {^1 [1-9]\d+$}

# The committed modulator with its pair devices changed, drawn and judged by the machine's drc and lvs
proc modulator_variant {name changes} {
    set folder [makeDirectory layout_pair_$name]
    file mkdir [file join $folder cells] [file join $folder build gds]
    set text [read_text [file join $::root cells vector_modulator.spice]]
    foreach {device to} $changes {
        if {[regsub -line "^($device \\S+ \\S+ \\S+ vss sg13_lv_nmos) w=150u l=0\\.13u ng=60\$" $text "\\1 $to" text] != 1} {
            error "no $device of 150/0.13 um in 60 fingers in cells/vector_modulator.spice"
        }
    }
    set netlist [file join $folder cells vector_modulator.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    file copy -force [file join $::root cells cap_bank.spice] [file join $folder cells cap_bank.spice]
    lassign [run_tool $folder klayout -zz -r [file join $::root layout vector_modulator.py] -rd netlist=$netlist \
        -rd bank=[file join $folder cells cap_bank.spice] -rd out=[file join $folder build gds vector_modulator.gds]] \
        status output
    return [list $folder $status $output]
}

proc modulator_signoff {folder} {
    file copy -force [file join $::root cells cap_bank.spice] [file join $folder cells cap_bank.spice]
    lassign [run_tool $folder klayout -zz -r [file join $::root layout cap_bank.py] \
        -rd netlist=[file join $folder cells cap_bank.spice] -rd out=[file join $folder build gds cap_bank.gds]] status output
    if {$status} {
        error "cap_bank was not drawn: $output"
    }
    set channel [open [file join $folder pair.toml] w]
    puts $channel {kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["cap_bank", "vector_modulator"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"}
    close $channel
    set here [pwd]
    cd $folder
    lassign [run_tool $folder signoff run pair.toml --only drc,lvs] status output
    cd $here
    puts $output
    return [lmap check {drc lvs} {regexp -line "^PASS +$check " $output}]
}

test layout-pair-1 {an I pair whose p device has half the fingers is drawn with dummies in the free places, and passes drc and lvs} -body {
    puts "layout: the modulator with XPIP halved"
    lassign [modulator_variant halved {XPIP {w=75u l=0.13u ng=30}}] folder status output
    if {$status} {
        error "the modulator was not drawn: $output"
    }
    modulator_signoff $folder
} -result {1 1}

test layout-pair-2 {pairs of 90 fingers, an odd count of finger pairs a PCell, are drawn and pass drc and lvs} -body {
    puts "layout: the modulator with pairs of 90 fingers"
    set changes {}
    foreach device {XPIP XPIN XPQP XPQN} {
        lappend changes $device {w=225u l=0.13u ng=90}
    }
    lassign [modulator_variant ninety $changes] folder status output
    if {$status} {
        error "the modulator was not drawn: $output"
    }
    modulator_signoff $folder
} -result {1 1}

test layout-pair-3 {a pair device of an odd finger count, or of another finger width, is refused} -body {
    set result {}
    foreach {name change pattern} {
        odd {XPIN {w=147.5u l=0.13u ng=59}} {XPIN has 59 fingers, no whole count of finger pairs}
        finger {XPIN {w=120u l=0.13u ng=60}} {the I pair devices differ in finger width or length}
    } {
        lassign [modulator_variant $name $change] folder status output
        lappend result $status [regexp $pattern $output] [file exists [file join $folder build gds vector_modulator.gds]]
    }
    set result
} -result {1 1 0 1 1 0}

# The committed modulator with its neutraliser lines edited, drawn by the layout script
proc modulator_lines {name edits} {
    set folder [makeDirectory layout_neutraliser_$name]
    file mkdir [file join $folder cells] [file join $folder build gds]
    set text [read_text [file join $::root cells vector_modulator.spice]]
    foreach {pattern to} $edits {
        if {[regsub -line $pattern $text $to text] != 1} {
            error "'$pattern' is not one line of cells/vector_modulator.spice"
        }
    }
    set netlist [file join $folder cells vector_modulator.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    file copy -force [file join $::root cells cap_bank.spice] [file join $folder cells cap_bank.spice]
    lassign [run_tool $folder klayout -zz -r [file join $::root layout vector_modulator.py] -rd netlist=$netlist \
        -rd bank=[file join $folder cells cap_bank.spice] -rd out=[file join $folder build gds vector_modulator.gds]] \
        status output
    return [list $folder $status $output]
}

test layout-neutraliser-1 {the committed modulator's four neutralisers are drawn, each a cmim of the netlist's size} -body {
    lassign [modulator_lines drawn {}] folder status output
    if {$status} {
        error "the modulator was not drawn: $output"
    }
    set sizes [regexp -all -inline -line {^XN\S+ \S+ \S+ cap_cmim w=(\S+)u l=\S+$} [read_text [file join $::root cells vector_modulator.spice]]]
    set gds [file join $folder build gds vector_modulator.gds]
    list [llength $sizes] [exec [python] -c "import klayout.db as db\nl = db.Layout()\nl.read('$gds')\nm = l.find_layer(36, 0)\nprint(sum(1 for s in l.top_cell().begin_shapes_rec(m)))"]
} -result {8 4}

test layout-neutraliser-2 {a neutraliser on one input only, one on its own side's drain, or one of another size is refused} -body {
    set result {}
    foreach {name edits pattern} {
        one {{^XNIN .*\n} {}} {the I path has a neutraliser on one input only}
        own {{^XNIP din ip } {XNIP dip ip }} {XNIP joins .*, not a gate of the I pair and the other drain}
        size {{^(XNQN \S+ \S+ cap_cmim) w=\S+ l=\S+$} {\1 w=5u l=5u}} {the Q path's neutralisers differ in size}
    } {
        lassign [modulator_lines $name $edits] folder status output
        lappend result $status [regexp $pattern $output] [file exists [file join $folder build gds vector_modulator.gds]]
    }
    set result
} -result {1 1 0 1 1 0 1 1 0}

cleanupTests
