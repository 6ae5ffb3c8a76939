# Specification reader

namespace eval ::gomid::spec {
    variable keys {
        kit band supply temperature current_budget port_impedance
        corner_libraries bits filter_load spiral_q neutraliser
    }
    variable defaults {
        kit              ihp-sg13g2
        band             {8e9 12e9}
        supply           {1.08 1.20 1.32}
        temperature      {-40 27 125}
        current_budget   8e-3
        port_impedance   50
        corner_libraries {mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib}
        bits             5
        filter_load      380e-15
        spiral_q         {10 10e9 27}
        neutraliser      1.3
    }
    variable collected {}
    variable location {}
}

proc ::gomid::spec::defaults {} {
    variable defaults
    return [dict create {*}$defaults]
}

proc ::gomid::spec::default_file {} {
    return [file normalize [file join $::gomid::home .. .. specs xband.tcl]]
}

proc ::gomid::spec::Fail {key message} {
    return -code error -level 2 -errorcode [list GOMID SPEC $key] $message
}

# Reading

proc ::gomid::spec::read {{file ""}} {
    variable keys
    variable collected
    variable location

    if {$file eq ""} {
        set file [default_file]
    }
    if {[catch {open $file r} channel]} {
        Fail file "cannot read spec file $file: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    # Build an interpreter that knows only the keys
    set interpreter [interp create -safe]
    set collected {}
    try {
        foreach command [interp eval $interpreter {info commands}] {
            interp hide $interpreter $command
        }
        foreach key $keys {
            interp alias $interpreter $key {} ::gomid::spec::Record $key
        }
        interp alias $interpreter unknown {} ::gomid::spec::Unknown

        # Run one complete command at a time, so errors carry a line
        set chunk ""
        set first 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$chunk eq ""} {
                set first $number
                set chunk $line
            } else {
                append chunk \n $line
            }
            if {![info complete $chunk\n]} {
                continue
            }
            set location "line $first of $file"
            if {[catch {interp eval $interpreter $chunk} message options]} {
                set code [dict get $options -errorcode]
                if {[lrange $code 0 1] eq {GOMID SPEC}} {
                    Fail [lindex $code 2] $message
                }
                Fail [FirstWord $chunk] "spec key '[FirstWord $chunk]': $message ($location)"
            }
            set chunk ""
        }
        if {[string trim $chunk] ne ""} {
            set key [FirstWord $chunk]
            Fail $key "spec key '$key': unbalanced braces or quotes from line $first to the end of $file"
        }
    } finally {
        interp delete $interpreter
    }

    return [check $collected]
}

proc ::gomid::spec::FirstWord {chunk} {
    if {[regexp {^\s*([^\s;\{\}\"\[\]]+)} $chunk -> word]} {
        return $word
    }
    return ?
}

proc ::gomid::spec::Record {key args} {
    variable collected
    variable location
    if {[llength $args] != 1} {
        Fail $key "spec key '$key' takes exactly one value, got [llength $args] ($location; put braces around a list)"
    }
    if {[dict exists $collected $key]} {
        Fail $key "spec key '$key' is given twice ($location)"
    }
    dict set collected $key [lindex $args 0]
    return
}

proc ::gomid::spec::Unknown {key args} {
    variable location
    Fail $key "unknown key '$key' ($location)"
}

# Checks

proc ::gomid::spec::check {spec} {
    variable keys

    if {[catch {dict size $spec}]} {
        Fail spec "spec is not a dictionary of keys and values"
    }
    dict for {key value} $spec {
        if {$key ni $keys} {
            Fail $key "unknown key '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $spec $key]} {
            Fail $key "spec key '$key' is missing"
        }
    }

    set ordered {}
    foreach key $keys {
        set value [dict get $spec $key]
        Check_$key $value $spec
        dict set ordered $key $value
    }
    return $ordered
}

proc ::gomid::spec::IsNumber {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs([Double $text]) <= 1.7976931348623157e308}]
}

# Scan rather than expr, so a leading zero is never read as octal
proc ::gomid::spec::Double {text} {
    scan $text %g number
    return $number
}

proc ::gomid::spec::Number {key text unit} {
    if {![IsNumber $text]} {
        Fail $key "spec key '$key': '$text' is not a number ($unit)"
    }
    return [Double $text]
}

proc ::gomid::spec::Numbers {key value count what} {
    if {[catch {llength $value} length] || $length != $count} {
        Fail $key "spec key '$key': '$value' is not a list of $count numbers ($what)"
    }
    set numbers {}
    foreach item $value {
        if {![IsNumber $item]} {
            Fail $key "spec key '$key': '$item' in '$value' is not a number ($what)"
        }
        lappend numbers [Double $item]
    }
    return $numbers
}

proc ::gomid::spec::Within {key label text low high unit} {
    set number [Double $text]
    if {$number < $low || $number > $high} {
        Fail $key [string trimright "spec key '$key': $label $text lies outside $low..$high $unit"]
    }
}

proc ::gomid::spec::Ascending {key value} {
    foreach lower [lrange $value 0 end-1] higher [lrange $value 1 end] {
        if {[Double $lower] >= [Double $higher]} {
            Fail $key "spec key '$key': '$value' is not strictly ascending ($lower is not below $higher)"
        }
    }
}

proc ::gomid::spec::ModelDirectory {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail kit "spec key 'kit': PDK_ROOT is not set, so kit '$kit' cannot be located"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
}

proc ::gomid::spec::model_directory {spec} {
    return [ModelDirectory [dict get $spec kit]]
}

proc ::gomid::spec::Check_kit {value spec} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $value] || $value in {. ..}} {
        Fail kit "spec key 'kit': '$value' is not a kit name"
    }
    set directory [ModelDirectory $value]
    if {![file isdirectory $directory]} {
        Fail kit "spec key 'kit': kit '$value' is not installed under PDK_ROOT ($::env(PDK_ROOT) has no $value/libs.tech/ngspice/models)"
    }
}

proc ::gomid::spec::Check_band {value spec} {
    lassign [Numbers band $value 2 "low and high edge in Hz"] low high
    lassign $value lowText highText
    if {$low >= $high} {
        Fail band "spec key 'band': low edge $lowText is not below high edge $highText"
    }

    # Lumped spiral models hold to about a third of self-resonance
    foreach edge [list $low $high] text [list $lowText $highText] {
        if {$edge < 5e9 || $edge > 16e9} {
            Fail band "spec key 'band': edge $text lies outside 5e9..16e9 Hz, a band the spirals cannot serve"
        }
    }
    if {$high / $low > 2.0} {
        Fail band "spec key 'band': $highText is more than twice $lowText, a band the spirals cannot serve"
    }
}

proc ::gomid::spec::Check_supply {value spec} {
    Numbers supply $value 3 "low, nominal and high supply in V"
    Ascending supply $value
    foreach volts $value {
        Within supply "supply" $volts 0.9 1.5 V
    }
}

proc ::gomid::spec::Check_temperature {value spec} {
    Numbers temperature $value 3 "low, nominal and high temperature in C"
    Ascending temperature $value
    foreach celsius $value {
        Within temperature "temperature" $celsius -55 150 C
    }
}

proc ::gomid::spec::Check_current_budget {value spec} {
    set amperes [Number current_budget $value A]
    if {$amperes <= 0} {
        Fail current_budget "spec key 'current_budget': $value A is not above zero"
    }
    if {$amperes > 0.1} {
        Fail current_budget "spec key 'current_budget': $value A exceeds 0.1 A"
    }
}

proc ::gomid::spec::Check_port_impedance {value spec} {
    Number port_impedance $value ohm
    Within port_impedance "impedance" $value 10 200 ohm
}

proc ::gomid::spec::Check_corner_libraries {value spec} {
    if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {cap mos res}
            || [llength $value] != 6} {
        Fail corner_libraries "spec key 'corner_libraries': '$value' is not a dictionary with exactly the keys mos, res and cap"
    }
    set directory [ModelDirectory [dict get $spec kit]]
    dict for {which name} $value {
        if {$name eq "" || [file tail $name] ne $name} {
            Fail corner_libraries "spec key 'corner_libraries': $which library '$name' is not a plain file name"
        }
        if {![file isfile [file join $directory $name]]} {
            Fail corner_libraries "spec key 'corner_libraries': $which library '$name' does not exist in $directory"
        }
    }
}

proc ::gomid::spec::Check_bits {value spec} {
    if {![regexp {^[0-9]+$} $value]} {
        Fail bits "spec key 'bits': '$value' is not an integer"
    }
    scan $value %d count
    if {$count < 3 || $count > 6} {
        Fail bits "spec key 'bits': $value lies outside 3..6"
    }
}

proc ::gomid::spec::Check_filter_load {value spec} {
    Number filter_load $value F
    Within filter_load "load" $value 10e-15 1e-12 F
}

proc ::gomid::spec::Check_neutraliser {value spec} {
    Number neutraliser $value "times the pair's Cgd"
    if {[Double $value] != 0} {
        Within neutraliser "scale" $value 0.5 2 "times the pair's Cgd, or 0 for none"
    }
}

proc ::gomid::spec::Check_spiral_q {value spec} {
    Numbers spiral_q $value 3 "Q, frequency in Hz and temperature in C"
    lassign $value quality frequency celsius
    Within spiral_q "Q" $quality 2 40 ""
    Within spiral_q "frequency" $frequency 1e9 40e9 Hz
    Within spiral_q "temperature" $celsius -55 150 C
}

# Kit files

proc ::gomid::spec::corner_lib {spec which} {
    if {$which ni {mos res cap}} {
        Fail corner_libraries "spec key 'corner_libraries': no library '$which' (use mos, res or cap)"
    }
    set directory [ModelDirectory [dict get $spec kit]]
    return [file join $directory [dict get $spec corner_libraries $which]]
}
