# Phase shifter benches

namespace eval gomid::bench {
    namespace export states compression compression_study banks filter filter_states available_emf

    # Ideal DC block at each port (F), 0.2 ohm at 8 GHz. With 10 nF the transient of the real modulator stalled
    # in its first 20 fs, with time steps of about 1e-19 s.
    variable dc_block 100p

    # States sweep: points over the band, an odd count so the band's middle lies on the grid
    variable band_points 9

    # Filter bench: points over the band, again an odd count
    variable filter_points 41

    # Compression bench, short form: the reference step, the -6 dBm row and two steps above it (dBm)
    variable compression_steps {-26 -6 -4 -2}
    variable compression_most 5

    # Compression study: the same reference, then 1 dB steps over the range a state may compress in
    variable study_steps {-26 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2}

    # Highest reference step (dBm), so that the reference's own compression is negligible
    variable reference_ceiling -26.0

    # Transient: 1 ps largest step, 1.5 ns settling, 1 ns window
    variable time_step 1e-12
    variable settling 1.5e-9
    variable window 1e-9
}

proc gomid::bench::Fail {what message} {
    return -code error -level 2 -errorcode [list GOMID BENCH $what] $message
}

# Checks

proc gomid::bench::Positive {what value} {
    if {![string is double -strict $value] || $value <= 0 || $value != $value} {
        Fail $what "bench: $what '$value' is not a positive number"
    }
}

proc gomid::bench::Design {design} {
    if {[catch {dict size $design}]} {
        Fail design "bench: the design is not a dictionary"
    }
    foreach key {dac_bits iref irep} {
        if {![dict exists $design $key]} {
            Fail $key "bench: the design has no $key"
        }
    }
    set bits [dict get $design dac_bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 12} {
        Fail dac_bits "bench: dac_bits '$bits' is not a whole number from 1 to 12"
    }
    Positive iref [dict get $design iref]
    Positive irep [dict get $design irep]
    return $bits
}

# Every state's sign and code, checked against the phase bits of the specification and the DAC bits
proc gomid::bench::Controls {spec controls bits} {
    set count [expr {1 << [dict get $spec bits]}]
    if {[catch {llength $controls} length] || $length != $count} {
        Fail controls "bench: the control table must hold $count states, one for each code of [dict get $spec bits] bits"
    }
    set top [expr {(1 << $bits) - 1}]
    set state 0
    foreach entry $controls {
        if {[catch {dict size $entry}]} {
            Fail controls "bench: state $state of the control table is not a dictionary"
        }
        foreach key {sign_i sign_q dac_i dac_q} {
            if {![dict exists $entry $key]} {
                Fail controls "bench: state $state of the control table has no $key"
            }
        }
        foreach key {sign_i sign_q} {
            if {[dict get $entry $key] ni {0 1}} {
                Fail controls "bench: state $state: $key is '[dict get $entry $key]', not 0 or 1"
            }
        }
        foreach key {dac_i dac_q} {
            set code [dict get $entry $key]
            if {![string is integer -strict $code] || $code < 0 || $code > $top} {
                Fail controls "bench: state $state: $key is '$code', not a code from 0 to $top"
            }
        }
        foreach key {dummy_i dummy_q} {
            if {[dict exists $entry $key] && [dict get $entry $key] ni {0 1}} {
                Fail controls "bench: state $state: $key is '[dict get $entry $key]', not 0 or 1"
            }
        }
        incr state
    }
}

# Whether any state runs a path as a dummy, with both its sign cascodes on, so that its current reaches both
# outputs alike and adds no signal
proc gomid::bench::Dummies {controls} {
    foreach entry $controls {
        foreach key {dummy_i dummy_q} {
            if {[dict exists $entry $key] && [dict get $entry $key]} {
                return 1
            }
        }
    }
    return 0
}

# States as given, each a state of the control table, none twice
proc gomid::bench::Driven {controls states} {
    if {[catch {llength $states} length] || $length == 0} {
        Fail states "bench: no state to drive"
    }
    set seen {}
    foreach state $states {
        if {![string is integer -strict $state] || $state < 0 || $state >= [llength $controls]} {
            Fail states "bench: state '$state' is not one of 0 to [expr {[llength $controls] - 1}]"
        }
        if {$state in $seen} {
            Fail states "bench: state $state is driven twice"
        }
        lappend seen $state
    }
    return $seen
}

# Options as given after the fixed arguments, each one of the known names
proc gomid::bench::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        Fail options "bench: option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            Fail options "bench: unknown option '$name' (use [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $arguments]
}

# Deck pieces

proc gomid::bench::Number {value} {
    return [gomid::netlist::number $value]
}

proc gomid::bench::Supply {spec} {
    return [Number [lindex [dict get $spec supply] 1]]
}

proc gomid::bench::Includes {files} {
    set lines {}
    foreach file $files {
        lappend lines ".include \"$file\""
    }
    return $lines
}

proc gomid::bench::Pins {bits banks} {
    set pins {ip in qp qn outp outn vdd 0 vcm iref irep sign_i sign_ib sign_q sign_qb}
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

# Whether the modulator carries banks, and each state then its bank units
proc gomid::bench::Banks {design controls} {
    if {![dict exists $design bank_bits] || [dict get $design bank_bits] == 0} {
        return 0
    }
    if {[dict get $design bank_bits] != $gomid::banks::bits} {
        Fail bank_bits "bench: bank_bits '[dict get $design bank_bits]' is not the cell's $gomid::banks::bits"
    }
    set top [expr {(1 << $gomid::banks::bits) - 1}]
    set state 0
    foreach entry $controls {
        foreach key {bank_i bank_q} {
            if {![dict exists $entry $key]} {
                Fail controls "bench: state $state of the control table has no $key"
            }
            set units [dict get $entry $key]
            if {![string is integer -strict $units] || $units < 0 || $units > $top} {
                Fail controls "bench: state $state: $key is '$units', not a bank setting from 0 to $top"
            }
        }
        incr state
    }
    return 1
}

# Filter, modulator, supply, references and control lines, common to both benches
proc gomid::bench::Core {design bits banks {filter 1}} {
    set pins [Pins $bits $banks]
    set lines [list \
        "* Devices under test" \
        {*}[expr {$filter ? [list "Xfilter inp inn ip qp in qn vcm vcm 0 quad_filter"] : {}}] \
        "Xmodulator [join [lrange $pins 0 14]]" \
        "+ [join [lrange $pins 15 end]] vector_modulator" \
        "" \
        "* Supply, which feeds the reference currents too" \
        "Vdd vdd 0 dc {vdd}" \
        "Iref vdd iref [Number [dict get $design iref]]"]
    if {[dict exists $design tail]} {
        set resistor [dict get $design replica_resistor]
        lappend lines \
            "* Stand-in for the bias generator's replica current: a PTAT voltage over an rppd like the replica's" \
            "Bptat ptat 0 v = [Number [dict get $design tail volts]] * (1 + [dict get $design tail tc] * (temper - 27))" \
            "Vsense ptat sense 0" \
            "XRptat sense 0 0 rppd w=[gomid::netlist::um [dict get $resistor w]] l=[gomid::netlist::um [dict get $resistor l]] b=0" \
            "Firep vdd irep Vsense 1"
    } else {
        lappend lines "Irep vdd irep [Number [dict get $design irep]]"
    }
    lappend lines \
        "" \
        "* Control lines at 0 or vdd, each set by the gain of its source"
    foreach line [lrange $pins 11 end] {
        lappend lines "E$line $line 0 vdd 0 0"
    }
    return $lines
}

# Title, header, includes, the nominal supply and the core of a deck
proc gomid::bench::Head {spec design bits banks title source options {filter 1}} {
    return [list \
        "* $title" \
        "* Written by gomid (lib/gomid/bench.tcl) from $source. Do not edit." \
        {*}[Includes [dict get $options -include]] \
        "" \
        "* Nominal supply, which the sign-off overrides for each corner with a later .param" \
        ".param vdd = [Supply $spec]" \
        "" \
        "* 1e9 ohm from every node to ground lets the operating point converge where an off branch leaves a" \
        "* node nearly floating; under 1e12 ohm the banks bench's state 7 failed every stepping method on two" \
        "* extractions, where 1e9 and 1e10 ohm and none converged in every state" \
        ".options rshunt=1e9" \
        "" \
        {*}[Core $design $bits $banks $filter] \
        ""]
}

# Output port behind ideal DC blocks, with sources that only the S22 run drives
proc gomid::bench::OutputPort {port} {
    variable dc_block
    return [list \
        "* Output port, $port ohm per side behind ideal DC blocks" \
        "Cblockoutp outp portoutp $dc_block" \
        "Cblockoutn outn portoutn $dc_block" \
        "Rportoutp portoutp loadp $port" \
        "Rportoutn portoutn loadn $port" \
        "Vloadp loadp 0 dc 0 ac 0" \
        "Vloadn loadn 0 dc 0 ac 0 180"]
}

# Port resistors from the source nodes srcp and srcn through ideal DC blocks to the filter, then the output port
proc gomid::bench::Ports {port} {
    variable dc_block
    return [list \
        "Rportinp srcp portinp $port" \
        "Rportinn srcn portinn $port" \
        "Cblockinp portinp inp $dc_block" \
        "Cblockinn portinn inn $dc_block" \
        "" \
        {*}[OutputPort $port] \
        ""]
}

# Control vectors, one value a driven state, in the const plot so that every analysis sees them. Each ends in an
# unused 0, because ngspice refuses to index a vector of one value.
proc gomid::bench::Compose {controls states bits banks} {
    set lines {}
    set columns {}
    foreach state $states {
        set entry [lindex $controls $state]
        dict lappend columns ctl_state $state
        foreach path {i q} {
            dict lappend columns ctl_sign_$path [dict get $entry sign_$path]
            if {[Dummies $controls]} {
                dict lappend columns ctl_dummy_$path [expr {[dict exists $entry dummy_$path] ? [dict get $entry dummy_$path] : 0}]
            }
            set code [dict get $entry dac_$path]
            for {set bit 0} {$bit < $bits} {incr bit} {
                dict lappend columns ctl_dac_$path$bit [expr {($code >> $bit) & 1}]
            }
        }
        # a bank bit of 1 drives its pin low
        foreach path [expr {$banks ? {i q} : {}}] {
            set units [dict get $entry bank_$path]
            for {set bit 0} {$bit < $gomid::banks::bits} {incr bit} {
                dict lappend columns ctl_bank_${path}b$bit [expr {1 - (($units >> $bit) & 1)}]
            }
        }
    }
    dict for {name values} $columns {
        lappend lines "compose $name values [join $values] 0"
    }
    return $lines
}

# Gains of the control line sources for the state at position row; a dummy path has both sign lines high
proc gomid::bench::Alters {bits banks row {dummies 0}} {
    set lines {}
    foreach path {i q} {
        if {$dummies} {
            set sign "ctl_sign_$path\[$row\]"
            set dummy "ctl_dummy_$path\[$row\]"
            lappend lines "  alter esign_$path gain = $sign + $dummy - $sign * $dummy"
            lappend lines "  alter esign_${path}b gain = 1 - $sign + $dummy * $sign"
            continue
        }
        lappend lines "  alter esign_$path gain = ctl_sign_$path\[$row\]"
        lappend lines "  alter esign_${path}b gain = 1 - ctl_sign_$path\[$row\]"
    }
    foreach path {i q} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "  alter edac_$path$bit gain = ctl_dac_$path$bit\[$row\]"
        }
    }
    foreach pin [expr {$banks ? [gomid::banks::pins] : {}}] {
        lappend lines "  alter e$pin gain = ctl_$pin\[$row\]"
    }
    return $lines
}

# States bench: supply current, S21 and S11, then S22, of every state in one run. Each state appends a block
# to states_ac.txt (state, idd, vout, vs, vin, iin) and to states_s22.txt (state, vout, iout).
proc gomid::bench::states {spec design controls source args} {
    variable band_points
    set options [Options {-include {}} $args]
    set bits [Design $design]
    Controls $spec $controls $bits
    set banks [Banks $design $controls]
    lassign [dict get $spec band] low high
    set port [Number [dict get $spec port_impedance]]
    set count [llength $controls]
    set sweep "ac lin $band_points [Number $low] [Number $high]"
    set all {}
    for {set state 0} {$state < $count} {incr state} {
        lappend all $state
    }

    set lines [list \
        {*}[Head $spec $design $bits $banks \
            "States bench: quad_filter and vector_modulator over $count states, S21, S11, S22 and supply current" \
            $source $options] \
        "* Input port: differential source of 1 V EMF, $port ohm per side, ideal DC blocks" \
        "Vsrcp srcp 0 dc 0 ac 0.5" \
        "Vsrcn srcn 0 dc 0 ac 0.5 180" \
        {*}[Ports $port] \
        ".control" \
        "* Control table, one value a state" \
        {*}[Compose $controls $all $bits $banks] \
        "" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "unset appendwrite" \
        "let row = 0" \
        "while row < $count" \
        "  * Set the state" \
        {*}[Alters $bits $banks row [Dummies $controls]] \
        "" \
        "  * Supply current at the operating point" \
        "  op" \
        "  let idd_op = -i(vdd)" \
        "  set idd_value = \$&idd_op" \
        "" \
        "  * S21 and S11 from the input port" \
        "  $sweep" \
        "  let state = 0 * frequency + ctl_state\[row\]" \
        "  let idd = 0 * frequency + \$idd_value" \
        "  let vout = v(portoutp) - v(portoutn)" \
        "  let vs = v(srcp) - v(srcn)" \
        "  let vin = v(portinp) - v(portinn)" \
        "  let iin = -i(vsrcp)" \
        "  wrdata states_ac.txt state idd vout vs vin iin" \
        "" \
        "  * S22 from the output port, the input source off" \
        "  alter vsrcp ac = 0" \
        "  alter vsrcn ac = 0" \
        "  alter vloadp ac = 0.5" \
        "  alter vloadn ac = 0.5" \
        "  $sweep" \
        "  let state = 0 * frequency + ctl_state\[row\]" \
        "  let vout = v(portoutp) - v(portoutn)" \
        "  let iout = -i(vloadp)" \
        "  wrdata states_s22.txt state vout iout" \
        "  alter vloadp ac = 0" \
        "  alter vloadn ac = 0" \
        "  alter vsrcp ac = 0.5" \
        "  alter vsrcn ac = 0.5" \
        "" \
        "  * Free the plots and append from now on" \
        "  destroy all" \
        "  set appendwrite" \
        "  let row = row + 1" \
        "end" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# EMF amplitude (V) of a differential source of port ohm per side for an available power in dBm
proc gomid::bench::available_emf {dbm port} {
    return [expr {sqrt(16.0 * $port * pow(10.0, ($dbm - 30.0) / 10.0))}]
}

proc gomid::bench::Steps {steps most} {
    variable reference_ceiling
    if {[catch {llength $steps} length] || $length < 2} {
        Fail steps "bench: a compression bench needs a reference step and at least one more"
    }
    if {$most ne "" && $length > $most} {
        Fail steps "bench: [llength $steps] power steps, at most $most in the short form"
    }
    foreach step $steps {
        if {![string is double -strict $step] || $step != $step} {
            Fail steps "bench: power step '$step' is not a number"
        }
    }
    set sorted [lsort -real $steps]
    if {$sorted ne $steps || [llength [lsort -unique -real $steps]] != $length} {
        Fail steps "bench: power steps '$steps' do not rise"
    }
    if {[lindex $steps 0] > $reference_ceiling} {
        Fail steps "bench: the reference step [lindex $steps 0] dBm lies above $reference_ceiling dBm"
    }
}

# Compression deck: for each driven state, a transient at each available power step, appended as a block of
# time, state, vout and vs to compression_tran.txt
proc gomid::bench::Compression {spec design controls states steps most source options} {
    variable time_step
    variable settling
    variable window
    set bits [Design $design]
    Controls $spec $controls $bits
    set banks [Banks $design $controls]
    set states [Driven $controls $states]
    Steps $steps $most
    lassign [dict get $spec band] low high
    set tone [Number [expr {($low + $high) / 2.0}]]
    set port [dict get $spec port_impedance]
    set emf {}
    foreach step $steps {
        lappend emf [format %.9g [available_emf $step $port]]
    }

    # Run one step past the window, so that its whole periods end inside the record
    set stop [Number [expr {$settling + $window + $time_step}]]
    set port [Number $port]
    set tran "tran [Number $time_step] $stop [Number $settling] [Number $time_step]"

    set lines [list \
        {*}[Head $spec $design $bits $banks \
            "Compression bench: quad_filter and vector_modulator, a $tone Hz tone at [join $steps {, }] dBm available, states [join $states {, }]" \
            $source $options] \
        "* Input port: a tone of unit EMF, scaled for each step by the gains of two sources, $port ohm per side" \
        "Vtone tone 0 dc 0 sin(0 1 $tone)" \
        "Esrcp srcp 0 tone 0 0" \
        "Esrcn srcn 0 tone 0 0" \
        {*}[Ports $port] \
        "* The default reltol of 1e-3 moved a stand-in's 1 dB point by 0.02 dB" \
        ".options reltol=1e-4" \
        "" \
        ".control" \
        "* Driven states and the EMF amplitude of each step (V)" \
        {*}[Compose $controls $states $bits $banks] \
        "compose ctl_emf values [join $emf]" \
        "" \
        "save portoutp portoutn srcp srcn" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "unset appendwrite" \
        "let row = 0" \
        "while row < [llength $states]" \
        {*}[Alters $bits $banks row [Dummies $controls]] \
        "  let step = 0" \
        "  while step < [llength $steps]" \
        "    alter esrcp gain = 0.5 * ctl_emf\[step\]" \
        "    alter esrcn gain = -0.5 * ctl_emf\[step\]" \
        "" \
        "    * Settle, then keep the window" \
        "    $tran" \
        "    let state = 0 * time + ctl_state\[row\]" \
        "    let vout = v(portoutp) - v(portoutn)" \
        "    let vs = v(srcp) - v(srcn)" \
        "    wrdata compression_tran.txt state vout vs" \
        "    destroy all" \
        "    set appendwrite" \
        "    let step = step + 1" \
        "  end" \
        "  let row = row + 1" \
        "end" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Compression bench, short form: the driven states at the reference and four steps about the row
proc gomid::bench::compression {spec design controls states source args} {
    variable compression_steps
    variable compression_most
    set options [Options [list -include {} -steps $compression_steps] $args]
    return [Compression $spec $design $controls $states [dict get $options -steps] $compression_most $source $options]
}

# Compression study: the given states over 1 dB steps, to find the states that compress first
proc gomid::bench::compression_study {spec design controls states source args} {
    variable study_steps
    set options [Options [list -include {} -steps $study_steps] $args]
    return [Compression $spec $design $controls $states [dict get $options -steps] "" $source $options]
}

# Banks bench: the modulator between ideal sources that drive both paths differentially about vcm, every state
# with its bank bits at the band's middle, each a row of the four gates' currents and voltages in banks_ac.txt.
# A lone cap_bank on the same gate bias gives the smallest unit, off then on, in banks_unit.txt.
proc gomid::bench::banks {spec design controls source args} {
    set options [Options {-include {}} $args]
    set bits [Design $design]
    Controls $spec $controls $bits
    set banks [Banks $design $controls]
    if {!$banks} {
        Fail bank_bits "bench: the banks bench needs a modulator with banks"
    }
    lassign [dict get $spec band] low high
    set middle [Number [expr {($low + $high) / 2.0}]]
    set port [Number [dict get $spec port_impedance]]
    set count [llength $controls]
    set all {}
    for {set state 0} {$state < $count} {incr state} {
        lappend all $state
    }
    set unitBits [lmap bit [lsearch -all [lrepeat $gomid::banks::bits x] x] {string cat ub $bit}]
    set lines [list \
        {*}[Head $spec $design $bits $banks \
            "Banks bench: vector_modulator input capacitance per side of every state with its bank bits, and a cap_bank unit" \
            $source $options 0] \
        "* Gates driven differentially about vcm, as the filter's centre taps bias them" \
        "Vip ip vcm dc 0 ac 0.5" \
        "Vin in vcm dc 0 ac 0.5 180" \
        "Vqp qp vcm dc 0 ac 0.5" \
        "Vqn qn vcm dc 0 ac 0.5 180" \
        "" \
        {*}[OutputPort $port] \
        "" \
        "* A lone bank on the same gate bias, every unit off" \
        "Xunit up un [join $unitBits] 0 cap_bank" \
        "Eunit ucm 0 vcm 0 1" \
        "Vup up ucm dc 0 ac 0.5" \
        "Vun un ucm dc 0 ac 0.5 180"]
    foreach line $unitBits {
        lappend lines "E$line $line 0 vdd 0 1"
    }
    lappend lines \
        ".control" \
        "* Control table, one value a state" \
        {*}[Compose $controls $all $bits $banks] \
        "" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "unset appendwrite" \
        "let row = 0" \
        "while row < $count" \
        {*}[Alters $bits $banks row [Dummies $controls]] \
        "  ac lin 1 $middle $middle" \
        "  let state = 0 * frequency + ctl_state\[row\]" \
        "  let iip = -i(vip)" \
        "  let iin = -i(vin)" \
        "  let iqp = -i(vqp)" \
        "  let iqn = -i(vqn)" \
        "  wrdata banks_ac.txt state iip v(ip) iin v(in) iqp v(qp) iqn v(qn)" \
        "  destroy all" \
        "  set appendwrite" \
        "  let row = row + 1" \
        "end" \
        "" \
        "* Smallest unit: bit 0 of the lone bank off, then on" \
        "unset appendwrite" \
        "let unit = 0" \
        "while unit < 2" \
        "  alter eub0 gain = 1 - unit" \
        "  ac lin 1 $middle $middle" \
        "  let state = 0 * frequency + unit" \
        "  let iup = -i(vup)" \
        "  let iun = -i(vun)" \
        "  wrdata banks_unit.txt state iup v(up) iun v(un)" \
        "  destroy all" \
        "  set appendwrite" \
        "  let unit = unit + 1" \
        "end" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# The filter's sweep with each state of the control table in turn as the load, appending a block of state, VI and
# VQ to filter_states.txt; the table's vectors come from Compose over every state
proc gomid::bench::StatesLoop {spec controls bits banks} {
    variable filter_points
    lassign [dict get $spec band] low high
    return [list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "unset appendwrite" \
        "let row = 0" \
        "while row < [llength $controls]" \
        {*}[Alters $bits $banks row [Dummies $controls]] \
        "  ac lin $filter_points [Number $low] [Number $high]" \
        "  let state = 0 * frequency + ctl_state\[row\]" \
        "  let vi = v(ip) - v(in)" \
        "  let vq = v(qp) - v(qn)" \
        "  wrdata filter_states.txt state vi vq" \
        "  destroy all" \
        "  set appendwrite" \
        "  let row = row + 1" \
        "end"]
}

# Filter bench: quad_filter from the input port, loaded by vector_modulator in every state with its bank bits, as
# in the phase shifter, then in the bank study's worst state once more. Writes VI and VQ at the modulator's gates
# for every state, and for that state also the port's voltage and current and the EMF.
proc gomid::bench::filter {spec design controls state source args} {
    variable filter_points
    set options [Options {-include {}} $args]
    set bits [Design $design]
    Controls $spec $controls $bits
    set banks [Banks $design $controls]
    set state [Driven $controls [list $state]]
    lassign [dict get $spec band] low high
    set port [Number [dict get $spec port_impedance]]
    set count [llength $controls]
    set lines [list \
        {*}[Head $spec $design $bits $banks \
            "Filter bench: quad_filter from $port ohm per side, loaded by vector_modulator in each of its $count states, and in state $state for the match and gain" \
            $source $options] \
        "* Input port: differential source of 1 V EMF, $port ohm per side, ideal DC blocks" \
        "Vsrcp srcp 0 dc 0 ac 0.5" \
        "Vsrcn srcn 0 dc 0 ac 0.5 180" \
        {*}[Ports $port] \
        ".control" \
        "* Control table, one value a state" \
        {*}[Compose $controls [lsearch -all $controls *] $bits $banks] \
        "" \
        "* Every state in turn as the load, its VI and VQ appended to filter_states.txt" \
        {*}[StatesLoop $spec $controls $bits $banks] \
        "" \
        "* State $state, the banks step's worst, again for the input match and the gain" \
        "unset appendwrite" \
        {*}[Alters $bits $banks $state [Dummies $controls]] \
        "ac lin $filter_points [Number $low] [Number $high]" \
        "let vi = v(ip) - v(in)" \
        "let vq = v(qp) - v(qn)" \
        "let vin = v(portinp) - v(portinn)" \
        "* ngspice counts a source's current from its positive node through the source to its negative" \
        "* node, so the current that Vsrcp drives into the port is -i(vsrcp)" \
        "let iin = -i(vsrcp)" \
        "let vs = v(srcp) - v(srcn)" \
        "wrdata filter_ac.txt vi vq vin iin vs" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Filter bench over every state: the filter bench's circuit and sweep, each state with its bank bits in turn,
# appending a block of state, VI and VQ to filter_states.txt
proc gomid::bench::filter_states {spec design controls source args} {
    set options [Options {-include {}} $args]
    set bits [Design $design]
    Controls $spec $controls $bits
    set banks [Banks $design $controls]
    set port [Number [dict get $spec port_impedance]]
    set count [llength $controls]
    set lines [list \
        {*}[Head $spec $design $bits $banks \
            "Filter bench over $count states: quad_filter from $port ohm per side, loaded by vector_modulator in each state" \
            $source $options] \
        "* Input port: differential source of 1 V EMF, $port ohm per side, ideal DC blocks" \
        "Vsrcp srcp 0 dc 0 ac 0.5" \
        "Vsrcn srcn 0 dc 0 ac 0.5 180" \
        {*}[Ports $port] \
        ".control" \
        "* Control table, one value a state" \
        {*}[Compose $controls [lsearch -all $controls *] $bits $banks] \
        "" \
        {*}[StatesLoop $spec $controls $bits $banks] \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}
