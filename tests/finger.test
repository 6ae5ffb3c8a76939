# Finger form of the pair and cascodes in the own extraction

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout finger]

# How the extraction writes each kind: the pair's fingers on the nodes of the gate and tail networks, each as its
# share of the whole device, and each cascode as one instance of all its fingers. The finger model study in the
# report compares the forms.
set forms {pair shares cascode merged}

# Strips of the kit's PCell (m): an end strip, and an inner strip that two fingers share
set end_strip 0.34e-6
set inner_strip 0.38e-6

# End strips that a device's fingers touch, all on its source side: each pair device ends both of the pair's
# PCells once, and each cascode lies in four pieces with both ends on the pair's drain
set ends {pair 2 cascode 8}

# Relative tolerance of a junction sum against the drawing
set junction_tolerance 1e-6

proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number unit]} {
        error "cannot read the number '$text'"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# The net of an extracted node: ip_t21 lies on ip
proc node_net {node} {
    regsub {_[tn][0-9]+$} $node {} net
    return $net
}

# MOS instances of vector_modulator in a deck: {name {d g s b} model {parameter value ...}}
proc mos_instances {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "vector_modulator"}]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -- [string index $first 0] {
            r - c {
                continue
            }
            x {}
            default {
                error "$path: cannot read the line '$line'"
            }
        }
        if {![regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5]]} {
            continue
        }
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$path: cannot read the parameter '$word' of [lindex $words 0]"
            }
            if {[catch {spice_number $value} number]} {
                error "$path: cannot read the parameter '$word' of [lindex $words 0]"
            }
            dict set parameters [string tolower $key] $number
        }
        lappend devices [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $parameters]
    }
    if {$found != 1} {
        error "$path holds $found .subckt vector_modulator, not one"
    }
    if {$inside} {
        error "$path ends inside vector_modulator"
    }
    return $devices
}

# The pair and cascode devices of a schematic: {name kind {d g s b} model w l ng}
proc schematic_devices {path} {
    set devices {}
    foreach device [mos_instances $path] {
        lassign $device name nodes model parameters
        if {[regexp {^XP[IQ][PN]$} $name]} {
            set kind pair
        } elseif {[regexp {^XC[IQ](SP|SN|XP|XN)$} $name]} {
            set kind cascode
        } else {
            continue
        }
        foreach key {w l ng} {
            if {![dict exists $parameters $key]} {
                error "$path: $name has no $key"
            }
        }
        lappend devices [list $name $kind $nodes $model [dict get $parameters w] [dict get $parameters l] [dict get $parameters ng]]
    }
    if {[llength $devices] == 0} {
        error "$path holds no pair or cascode device"
    }
    return $devices
}

# Each way the extraction departs from the form and the drawn junctions of its pair and cascode devices
proc finger_faults {schematic extraction} {
    set devices [schematic_devices $schematic]
    set instances [mos_instances $extraction]
    set faults {}
    foreach device $devices {
        lassign $device name kind nodes model width length count
        lassign $nodes drain gate source bulk
        if {$count != round($count) || $count < 1} {
            error "$schematic: $name has ng=$count"
        }
        set count [expr {round($count)}]
        set finger [expr {$width / $count}]

        # the instances of this device: its model and length, its gate and bulk nets, its drain and source either way
        set mine {}
        foreach instance $instances {
            lassign $instance instance_name instance_nodes instance_model parameters
            set nets [lmap node $instance_nodes {node_net $node}]
            if {$instance_model ne $model || ![dict exists $parameters l]
                    || abs([dict get $parameters l] - $length) > 1e-3 * $length
                    || [lindex $nets 1] ne $gate || [lindex $nets 3] ne $bulk
                    || [lsort [list [lindex $nets 0] [lindex $nets 2]]] ne [lsort [list $drain $source]]} {
                continue
            }
            lappend mine [list $instance_name [expr {[lindex $nets 0] ne $drain}] $parameters]
        }
        if {[llength $mine] == 0} {
            lappend faults "$name: no instance in the extraction"
            continue
        }

        # the form of its kind; an instance of m below one stands for that part of its fingers
        set fingers 0.0
        foreach item $mine {
            lassign $item instance_name turned parameters
            set instance_count [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
            set share [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1.0}]
            set instance_width [expr {[dict exists $parameters w] ? [dict get $parameters w] : 0}]
            if {abs($instance_width - $instance_count * $finger) > 1e-3 * $finger} {
                lappend faults [format "%s: %s has w=%.4gu for ng=%g, not %g fingers of %.4gu" $name $instance_name \
                    [expr {$instance_width * 1e6}] $instance_count $instance_count [expr {$finger * 1e6}]]
            }
            set fingers [expr {$fingers + $share * $instance_count}]
            if {[dict get $::forms $kind] eq "shares" && $instance_count != $count} {
                lappend faults [format "%s: %s has ng=%g, not the device's %d" $name $instance_name $instance_count $count]
            }
        }
        set fingers [format %.6g $fingers]
        switch -- [dict get $::forms $kind] {
            shares {
                # more than one instance, or the gate and tail networks are gone
                if {[llength $mine] < 2 || abs($fingers - $count) > 1e-6 * $count} {
                    lappend faults "$name: [llength $mine] shares of $fingers fingers, not shares of $count on the networks' nodes"
                }
            }
            merged {
                if {[llength $mine] != 1 || $fingers != $count} {
                    lappend faults "$name: [llength $mine] instances of $fingers fingers, not one instance of $count"
                }
            }
        }

        # junctions summed, each instance turned round to the schematic's drain
        set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        set complete 1
        foreach item $mine {
            lassign $item instance_name turned parameters
            foreach key {ad as pd ps} {
                if {![dict exists $parameters $key]} {
                    lappend faults "$name: $instance_name has no $key"
                    set complete 0
                    continue
                }
                set side [expr {$turned ? [string map {d s s d} $key] : $key}]
                set share [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1.0}]
                dict set sums $side [expr {[dict get $sums $side] + $share * [dict get $parameters $key]}]
            }
        }
        if {!$complete} {
            continue
        }
        set end [dict get $::ends $kind]
        set area [expr {$count * $finger * $::inner_strip / 2}]
        set perimeter [expr {$count * ($finger + $::inner_strip)}]
        set wanted [dict create ad $area pd $perimeter \
            as [expr {$area + $end * $finger * ($::end_strip - $::inner_strip / 2)}] \
            ps [expr {$perimeter + $end * ($finger + 2 * $::end_strip - $::inner_strip)}]]
        foreach key {ad as pd ps} {
            set got [dict get $sums $key]
            set want [dict get $wanted $key]
            if {abs($got - $want) > $::junction_tolerance * $want} {
                lappend faults [format "%s: %s sums to %.8g, not %.8g as drawn" $name $key $got $want]
            }
        }
    }
    return $faults
}

# A copy of a case with one piece of its text replaced, which must occur exactly once
proc finger_variant {case from to} {
    set channel [open [file join $::cases $case]]
    set text [read $channel]
    close $channel
    if {[set found [regexp -all -line $from $text]] != 1} {
        error "'$from' occurs $found times in $case"
    }
    regsub -line $from $text $to text
    return [makeFile $text variant_[incr ::variants]_$case]
}

set schematic [file join $cases schematic.spice]
set variants 0

test finger-1 {the built extraction writes each pair device as shares of its card and each cascode as one instance, junctions as drawn} -body {
    set built [file join $root build xband]
    puts "finger: checking [file join build xband extract vector_modulator.spice] against its cells"
    set devices [schematic_devices [file join $built cells vector_modulator.spice]]
    list [llength $devices] [finger_faults [file join $built cells vector_modulator.spice] \
        [file join $built extract vector_modulator.spice]]
} -result {12 {}}

test finger-2 {the hand-made case in the extraction's form passes, with turned fingers and turned cascodes} -body {
    finger_faults $schematic [file join $cases shares.spice]
} -result {}

test finger-3 {the pair merged into one instance a device, without its networks, fails} -body {
    finger_faults $schematic [file join $cases merged_pair.spice]
} -result {{XPIP: 1 shares of 4 fingers, not shares of 4 on the networks' nodes} {XPIN: 1 shares of 4 fingers, not shares of 4 on the networks' nodes}}

test finger-4 {a cascode written finger by finger fails} -body {
    finger_faults $schematic [file join $cases split_cascode.spice]
} -result {{XCISP: 8 instances of 8 fingers, not one instance of 8}}

test finger-5 {an ng other than the fingers' count fails, on a cascode and on a pair share} -body {
    list [finger_faults $schematic [finger_variant shares.spice {(^X8 .* w=20u l=0\.13u) ng=8$} {\1 ng=4}]] \
        [finger_faults $schematic [finger_variant shares.spice {(^X1 .* w=10u l=0\.13u) ng=4 m=0\.25$} {\1 ng=2 m=0.25}]]
} -result {{{XCISP: X8 has w=20u for ng=4, not 4 fingers of 2.5u} {XCISP: 1 instances of 4 fingers, not one instance of 8}} {{XPIP: X1 has w=10u for ng=2, not 2 fingers of 2.5u} {XPIP: X1 has ng=2, not the device's 4} {XPIP: 4 shares of 3.5 fingers, not shares of 4 on the networks' nodes}}}

test finger-6 {a cascode with one finger's junctions, or a share without its own, fails} -body {
    list [finger_faults $schematic [finger_variant shares.spice {(^X8 .*) ad=3\.8p pd=23\.04u} {\1 ad=0.475p pd=2.88u}]] \
        [finger_faults $schematic [finger_variant shares.spice {(^X5 .*) as=1\.9p ps=11\.52u} {\1}]]
} -result {{{XCISP: ad sums to 4.75e-13, not 3.8e-12 as drawn} {XCISP: pd sums to 2.88e-06, not 2.304e-05 as drawn}} {{XPIP: X5 has no as} {XPIP: X5 has no ps}}}

test finger-7 {a junction sum just past the tolerance fails, one just inside passes} -body {
    list [finger_faults $schematic [finger_variant shares.spice {(^X9 .*) ad=3\.8p} {\1 ad=3.8000095p}]] \
        [finger_faults $schematic [finger_variant shares.spice {(^X9 .*) ad=3\.8p} {\1 ad=3.8000019p}]]
} -result {{{XCISN: ad sums to 3.8000095e-12, not 3.8e-12 as drawn}} {}}

test finger-8 {a turned cascode read the wrong way round fails} -body {
    finger_faults $schematic [finger_variant shares.spice {^X10 dip sign_ib outp (.*)$} {X10 outp sign_ib dip \1}]
} -result {{XCIXP: ad sums to 6.8e-12, not 3.8e-12 as drawn} {XCIXP: as sums to 3.8e-12, not 6.8e-12 as drawn} {XCIXP: pd sums to 4.544e-05, not 2.304e-05 as drawn} {XCIXP: ps sums to 2.304e-05, not 4.544e-05 as drawn}}

test finger-9 {a garbled junction area fails} -body {
    finger_faults $schematic [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice: cannot read the parameter 'as=0.4q75p' of X5}

test finger-10 {an unreadable line, an extraction without the cell, or a missing extraction fails} -body {
    set result {}
    foreach path [list [finger_variant shares.spice {^R0 .*$} {Q0 ip ip_t0 2.5}] \
            [finger_variant shares.spice {^\.subckt vector_modulator} {.subckt other_cell}] \
            [file join $cases none.spice]] pattern {
        {*: cannot read the line 'Q0 ip ip_t0 2.5'}
        {* holds 0 .subckt vector_modulator, not one}
        {couldn't open "*none.spice": no such file or directory}
    } {
        lappend result [catch {finger_faults $schematic $path} message] [string match $pattern $message]
    }
    set result
} -result {1 1 1 1 1 1}

test finger-11 {a schematic without pair or cascode devices fails} -body {
    finger_faults [finger_variant schematic.spice {^XP.*\nXP.*\nXC.*\nXC.*\nXC.*\nXC.*$} {}] [file join $cases shares.spice]
} -returnCodes error -match glob -result {*_schematic.spice holds no pair or cascode device}

test finger-12 {the pair finger by finger, the form before the shares, fails} -body {
    finger_faults $schematic [file join $cases fingers.spice]
} -result {{XPIP: X0 has ng=1, not the device's 4} {XPIP: X1 has ng=1, not the device's 4} {XPIP: X4 has ng=1, not the device's 4} {XPIP: X5 has ng=1, not the device's 4} {XPIN: X2 has ng=1, not the device's 4} {XPIN: X3 has ng=1, not the device's 4} {XPIN: X6 has ng=1, not the device's 4} {XPIN: X7 has ng=1, not the device's 4}}

test finger-13 {shares that add up to one finger too many fail} -body {
    finger_faults $schematic [finger_variant shares.spice {(^X5 .*) m=0\.25$} {\1 m=0.5}]
} -result {{XPIP: 4 shares of 5 fingers, not shares of 4 on the networks' nodes} {XPIP: ad sums to 2.375e-12, not 1.9e-12 as drawn} {XPIP: as sums to 3.125e-12, not 2.65e-12 as drawn} {XPIP: pd sums to 1.44e-05, not 1.152e-05 as drawn} {XPIP: ps sums to 2e-05, not 1.712e-05 as drawn}}

cleanupTests
