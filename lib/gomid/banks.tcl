# Capacitor banks

namespace eval gomid::banks {
    namespace export unit_device netlist pins capacitance side balance choose residue table_text read_table \
        study_deck read_study study

    # Binary bits a side, each of 2^k unit devices
    variable bits 4

    # Unit gate length (m): a long gate gives far more inversion capacitance than overlap
    variable length 0.5e-6

    # Units that the largest I and Q difference of the codes in use may take, so that one of the fifteen is
    # left for the corners
    variable cover 14.0

    # Capacitance is read at this frequency (Hz)
    variable frequency 10e9

    # Unit widths are drawn on this grid (um)
    variable grid 0.01
}

proc gomid::banks::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID BANKS $what] $message
}

proc gomid::banks::pins {} {
    variable bits
    set pins {}
    foreach path {i q} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend pins bank_${path}b$bit
        }
    }
    return $pins
}

# Unit device from the tables' total gate capacitance at tt and 27 C: inversion with source and drain at vss and
# the gate at the pair's bias, against the least the table holds (VGS 0 at its largest VSB). With source and drain
# at vdd the real off state lies deeper in depletion, so the simulated unit comes out somewhat larger.
proc gomid::banks::unit_device {table gate target} {
    variable length
    variable grid
    if {![string is double -strict $target] || $target <= 0} {
        Fail unit "bank unit: target '$target' is not a positive capacitance"
    }
    set vsb [lindex [dict get $table vsb] end]
    set on [dict get [gomid::gmid::point $table tt 27 $length 0 0 $gate 1e-6] cgg]
    set off [dict get [gomid::gmid::point $table tt 27 $length $vsb 0 0 1e-6] cgg]
    if {$on <= $off} {
        Fail unit [format "bank unit: the table gives %.3g F/um on and %.3g F/um off at L %g um" $on $off [expr {$length * 1e6}]]
    }
    set width [expr {$grid * ceil($target / ($on - $off) / $grid - 1e-9)}]
    return [dict create w [format %.4g $width] l [format %.4g [expr {$length * 1e6}]] ng 1 \
        estimate [expr {$width * ($on - $off)}] on_per_um $on off_per_um $off]
}

# The cell: for each bit k, 2^k unit devices a side with the gate on the input, source and drain on bbk
proc gomid::banks::netlist {bank source} {
    variable bits
    set unit [dict get $bank unit]
    set sizes "w=[gomid::netlist::um [dict get $unit w]] l=[gomid::netlist::um [dict get $unit l]] ng=[dict get $unit ng]"
    set lines [list \
        "* cap_bank: binary gate-capacitance units on each side of one differential input" \
        "* Written by gomid netlist (lib/gomid/banks.tcl) from $source. Do not edit." \
        "* bbk low inverts the 2^k units of bit k on p and on n, so each adds its gate capacitance" \
        ".subckt cap_bank p n [join [lmap bit [lsearch -all [lrepeat $bits x] x] {string cat bb $bit}]] vss"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach side {p n} {
            for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
                lappend lines "XU[string toupper $side]${bit}_$copy bb$bit $side bb$bit vss sg13_lv_nmos $sizes"
            }
        }
    }
    lappend lines ".ends cap_bank"
    return "[join $lines \n]\n"
}

# Capacitance (F) of an admittance {re im} at a frequency
proc gomid::banks::capacitance {admittance frequency} {
    if {[llength $admittance] != 2 || ![string is double -strict [lindex $admittance 1]]} {
        Fail admittance "bank: '$admittance' is not a complex admittance"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        Fail frequency "bank: frequency '$frequency' is not positive"
    }
    return [expr {[lindex $admittance 1] / (2.0 * acos(-1) * $frequency)}]
}

# Bits of the I and Q banks that bring the lighter side up to the heavier, for a step of capacitance a unit
proc gomid::banks::balance {ci cq step} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {$step <= 0} {
        Fail step "bank: unit step '$step' is not positive"
    }
    set units [expr {round(($cq - $ci) / $step)}]
    if {$units >= 0} {
        return [list [expr {min($units, $top)}] 0]
    }
    return [list 0 [expr {min(-$units, $top)}]]
}

proc gomid::banks::Point {point codes} {
    foreach key {ci cq step unit} {
        if {![dict exists $point $key]} {
            Fail point "bank study: a point has no $key"
        }
    }
    foreach key {ci cq} {
        if {[llength [dict get $point $key]] != $codes} {
            Fail point "bank study: a point holds [llength [dict get $point $key]] codes in $key, not $codes"
        }
    }
    foreach key {step unit} {
        set value [dict get $point $key]
        if {![string is double -strict $value] || $value <= 0} {
            Fail point "bank study: $key '$value' is not a positive capacitance"
        }
    }
}

# The one table, code to {I bits, Q bits}, that makes the largest |C_I - C_Q| over every point least, in units of
# each point's smallest unit; each point holds the bankless C_I and C_Q of every code and the step of one unit.
# Of equal choices the one with fewer units wins.
proc gomid::banks::choose {points} {
    variable bits
    if {![llength $points]} {
        Fail point "bank study: no point"
    }
    set codes [llength [dict get [lindex $points 0] ci]]
    foreach point $points {
        Point $point $codes
    }
    set top [expr {(1 << $bits) - 1}]
    set table {}
    set worst 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set best ""
        set bestValue Inf
        for {set bi 0} {$bi <= $top} {incr bi} {
            for {set bq 0} {$bq <= $top} {incr bq} {
                set value 0.0
                foreach point $points {
                    set difference [expr {[lindex [dict get $point ci] $code] - [lindex [dict get $point cq] $code] + ($bi - $bq) * [dict get $point step]}]
                    set value [expr {max($value, abs($difference) / [dict get $point unit])}]
                    if {$value > $bestValue} {
                        break
                    }
                }
                if {$value < $bestValue - 1e-12 || ($value <= $bestValue + 1e-12 && $bi + $bq < [tcl::mathop::+ {*}$best])} {
                    set bestValue $value
                    set best [list $bi $bq]
                }
            }
        }
        lappend table $best
        set worst [expr {max($worst, $bestValue)}]
    }
    return [dict create table $table worst $worst]
}

# Largest |C_I - C_Q| in units over the codes and points of a study with the table applied, and where it lies
proc gomid::banks::residue {points} {
    if {![llength $points]} {
        Fail point "bank study: no point"
    }
    set codes [llength [dict get [lindex $points 0] ci]]
    set worst -1.0
    set where {}
    foreach point $points index [lsearch -all $points *] {
        Point $point $codes
        foreach ci [dict get $point ci] cq [dict get $point cq] code [lsearch -all [dict get $point ci] *] {
            set value [expr {abs($ci - $cq) / [dict get $point unit]}]
            if {$value > $worst} {
                set worst $value
                set where [dict create point $index code $code]
            }
        }
    }
    return [dict merge [dict create worst $worst] $where]
}

# The table as text, one line a state
proc gomid::banks::table_text {table unit source} {
    set lines [list "# Bank table, written by gomid netlist (lib/gomid/banks.tcl) from $source. Do not edit." \
        [format "# unit %.2f fF a side at tt, 27 C; a bit of 1 adds 2^k units and drives its pin bank_ibk or bank_qbk low" [expr {$unit * 1e15}]] \
        "# state bank_i bank_q"]
    foreach entry $table state [lsearch -all $table *] {
        lappend lines [format "%2d %2d %2d" $state {*}$entry]
    }
    return "[join $lines \n]\n"
}

# A table file: one line a state, in order, each bank a whole number from 0 to 2^bits - 1
proc gomid::banks::read_table {path states} {
    variable bits
    if {![file readable $path]} {
        Fail table "bank table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set top [expr {(1 << $bits) - 1}]
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            Fail table "bank table $path line $number: '$line' is not a state and two banks"
        }
        lassign $line state bi bq
        foreach value [list $state $bi $bq] {
            if {![string is integer -strict $value]} {
                Fail table "bank table $path line $number: '$value' is not a whole number"
            }
        }
        if {$state != [llength $table]} {
            Fail table "bank table $path line $number: state $state where state [llength $table] is due"
        }
        foreach value [list $bi $bq] {
            if {$value < 0 || $value > $top} {
                Fail table "bank table $path line $number: bank '$value' lies outside 0 to $top"
            }
        }
        lappend table [list $bi $bq]
    }
    if {[llength $table] != $states} {
        Fail table "bank table $path holds [llength $table] states, not $states"
    }
    return $table
}

# One AC point at the study frequency and the capacitance of each gate, driven by its source vNODE
proc gomid::banks::measure_lines {nodes} {
    variable frequency
    set f [gomid::netlist::number $frequency]
    set lines [list "ac lin 1 $f $f"]
    foreach node $nodes {
        lappend lines "let c_$node = imag(-i(v$node) / v($node)) / (2 * pi * $f)"
    }
    lappend lines "print [join [lmap node $nodes {string cat c_ $node}]]"
    return $lines
}

# A study with each state's C_I moved by the layout's shift of C_I - C_Q (F), one value a state, and each point's
# step and unit scaled as the layout scales them
proc gomid::banks::shifted {points shifts {stepScale 1.0} {unitScale 1.0}} {
    set result {}
    foreach point $points {
        if {[llength $shifts] != [llength [dict get $point ci]]} {
            Fail point "bank study: [llength $shifts] shifts for [llength [dict get $point ci]] codes"
        }
        dict set point ci [lmap ci [dict get $point ci] shift $shifts {expr {$ci + $shift}}]
        dict set point step [expr {[dict get $point step] * $stepScale}]
        dict set point unit [expr {[dict get $point unit] * $unitScale}]
        lappend result $point
    }
    return $result
}

# A study without banks with a table's units added, each a step of its point
proc gomid::banks::applied {points table} {
    set result {}
    foreach point $points {
        set step [dict get $point step]
        dict set point ci [lmap ci [dict get $point ci] entry $table {expr {$ci + [lindex $entry 0] * $step}}]
        dict set point cq [lmap cq [dict get $point cq] entry $table {expr {$cq + [lindex $entry 1] * $step}}]
        lappend result $point
    }
    return $result
}

# Every code and point of a study where I and Q differ by more than one unit: {point code units}
proc gomid::banks::check {points} {
    set failures {}
    foreach point $points index [lsearch -all $points *] {
        Point $point [llength [expr {[dict exists $point ci] ? [dict get $point ci] : {}}]]
        foreach ci [dict get $point ci] cq [dict get $point cq] code [lsearch -all [dict get $point ci] *] {
            set units [expr {abs($ci - $cq) / [dict get $point unit]}]
            if {$units > 1.0} {
                lappend failures [list $index $code $units]
            }
        }
    }
    return $failures
}

# Study deck of one process at the nominal supply: the modulator between ideal sources that drive both paths
# differentially about vcm, every state of a control table at each temperature, then state 0 with both banks at
# 0, 1 and all units. Each run prints the capacitance of the four gates.
proc gomid::banks::study_deck {spec sizing point cellfile modelfile control {temperatures ""}} {
    variable bits
    variable frequency
    set dacBits [dict get $sizing dac bits]
    set lines [gomid::modulator::harness $spec $sizing $point $cellfile $modelfile both]
    set measure [measure_lines {ip in qp qn}]
    lappend measure "destroy all"
    set top [expr {(1 << $bits) - 1}]
    if {$temperatures eq ""} {
        set temperatures [dict get $spec temperature]
    }
    lappend lines ".control"
    foreach temperature $temperatures {
        lappend lines "option temp = $temperature"
        foreach vdd [list [lindex [dict get $spec supply] 1]] {
            lappend lines "alter vdd dc = $vdd"
            foreach state $control index [lsearch -all $control *] {
                lappend lines {*}[gomid::modulator::alters $dacBits $vdd $state]
                lappend lines "echo bank $temperature $vdd state $index" {*}$measure
            }
            foreach units [list 0 1 $top] {
                set state [dict merge [lindex $control 0] [dict create bank_i $units bank_q $units]]
                lappend lines {*}[gomid::modulator::alters $dacBits $vdd $state]
                lappend lines "echo bank $temperature $vdd units $units" {*}$measure
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# A study log: {temperature supply kind index} to {ip F in F qp F qn F}
proc gomid::banks::read_study {log} {
    if {![file readable $log]} {
        Fail study "bank study log $log is missing"
    }
    set channel [open $log]
    set found {}
    set key ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^bank (\S+) (\S+) (state|units) (\d+)\s*$} $line -> temperature supply kind index]} {
            set key [list $temperature $supply $kind $index]
            dict set found $key {}
            continue
        }
        if {![regexp {^c_(ip|in|qp|qn) = (\S+)} $line -> node value]} {
            continue
        }
        if {$key eq "" || ![string is double -strict $value]} {
            close $channel
            Fail study "bank study log $log: cannot read '$line'"
        }
        dict set found $key $node $value
    }
    close $channel
    dict for {key values} $found {
        if {[dict size $values] != 4} {
            Fail study "bank study log $log: [join $key] holds [dict size $values] of the four gates"
        }
    }
    return $found
}

# Run the study over every process at each temperature and the nominal supply. Returns one point a process and
# temperature: per-side C_I and C_Q of every state, the smallest unit (bit 0 on less all off) and the step of one unit
# (all on less all off over the count), each the mean of the I and Q banks' own.
proc gomid::banks::study {spec sizing cellfile modelfile control name {processes {tt typ ss wcs ff bcs sf typ fs typ}} {temperatures ""}} {
    variable bits
    if {$temperatures eq ""} {
        set temperatures [dict get $spec temperature]
    }
    set top [expr {(1 << $bits) - 1}]
    set nominal [lindex [dict get $spec supply] 1]
    set jobs {}
    foreach {process section} $processes {
        set point [dict create corner $process process $process section $section vdd $nominal temperature 27]
        lappend jobs [dict create name banks/${name}_$process deck [study_deck $spec $sizing $point $cellfile $modelfile $control $temperatures]]
    }
    set results [gomid::ngspice::run $jobs]
    set points {}
    foreach {process section} $processes {
        set folder [dict get $results banks/${name}_$process folder]
        set found [read_study [file join $folder run.log]]
        foreach temperature $temperatures {
            foreach vdd [list $nominal] {
                set at [list $temperature $vdd]
                set ci {}
                set cq {}
                foreach index [lsearch -all $control *] {
                    if {![dict exists $found [list {*}$at state $index]]} {
                        Fail study "$folder/run.log has no state $index at $temperature C, $vdd V"
                    }
                    set c [dict get $found [list {*}$at state $index]]
                    lappend ci [expr {([dict get $c ip] + [dict get $c in]) / 2.0}]
                    lappend cq [expr {([dict get $c qp] + [dict get $c qn]) / 2.0}]
                }
                set sides {}
                foreach units [list 0 1 $top] {
                    if {![dict exists $found [list {*}$at units $units]]} {
                        Fail study "$folder/run.log has no bank setting of $units units at $temperature C, $vdd V"
                    }
                    set c [dict get $found [list {*}$at units $units]]
                    lappend sides [expr {([dict get $c ip] + [dict get $c in] + [dict get $c qp] + [dict get $c qn]) / 4.0}]
                }
                lassign $sides off one all
                lappend points [dict create process $process temperature $temperature vdd $vdd ci $ci cq $cq \
                    unit [expr {$one - $off}] step [expr {($all - $off) / double($top)}]]
            }
        }
    }
    return $points
}
