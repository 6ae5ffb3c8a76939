# gm/ID tables

namespace eval gomid::gmid {
    namespace export generate read point size monotonic

    variable script [file normalize [info script]]

    # Table device and grid
    variable width 10e-6
    variable fingers 4
    variable corners {tt ss ff sf fs}
    variable lengths {0.13e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1.0e-6}
    variable bulk {0 0.2 0.4 0.6}
    variable vgsStep 0.02
    variable vdsStep 0.04

    # Drain current at the table width below which gm/ID may still rise with VGS. In weak inversion the
    # kit's model lets gm/ID rise up to about 0.5 uA, so lookups by gm/ID stay above this.
    variable floor 1e-6

    variable columns {corner temp l vsb vds vgs id gm gds cgg cgs cgd cdd vdsat}
    variable quantities {id gm gds cgg cgs cgd cdd vdsat}

    # Tables read by this process, by path and file identity
    variable cache
}

proc gomid::gmid::Fail {message} {
    return -code error -level 2 -errorcode {GOMID GMID} $message
}

# Grid

# Points from 0 up to the first step at or above stop, as exact decimals
proc gomid::gmid::axis {stop step} {
    set count [expr {int(ceil($stop / $step - 1e-9))}]
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [format %.10g [expr {$k * $step}]]
    }
    return $values
}

proc gomid::gmid::grid {spec} {
    variable lengths
    variable bulk
    variable vgsStep
    variable vdsStep
    set top [tcl::mathfunc::max {*}[dict get $spec supply]]
    return [dict create temps [dict get $spec temperature] lengths $lengths vsb $bulk \
        vds [axis $top $vdsStep] vgs [axis $top $vgsStep]]
}

proc gomid::gmid::microns {metres} {
    return [format %gu [expr {$metres * 1e6}]]
}

# Decks

# One ngspice run of a corner: every length an instance on the shared gate, drain and bulk sources, the
# temperatures and bulk voltages looped in the control script, VGS and VDS swept by one nested DC
proc gomid::gmid::deck {spec corner lengths} {
    variable width
    variable fingers
    variable vgsStep
    variable vdsStep
    set grid [grid $spec]
    set lines [list "* gm/ID table of sg13_lv_nmos at mos_$corner, L [join [lmap l $lengths {microns $l}] {, }]" \
        ".lib [gomid::spec::corner_lib $spec mos] mos_$corner" \
        "Vg g 0 dc 0" "Vd d 0 dc 0" "Vb b 0 dc 0"]
    set saved [list v(d) v(b) @n.xm1.nsg13_lv_nmos\[tk\]]
    set written $saved
    set totals {}
    set index 0
    foreach l $lengths {
        incr index
        lappend lines "XM$index d g 0 b sg13_lv_nmos w=[microns $width] l=[microns $l] ng=$fingers"
        set device @n.xm$index.nsg13_lv_nmos
        foreach parameter {ids gm gds cgg cgs cgd cdd cgsol cgdol cjd vdss} {
            lappend saved $device\[$parameter\]
        }

        # Add the overlaps and the drain junction, which PSP reports apart from the intrinsic charges
        lappend totals "let id$index = $device\[ids\]" "let gm$index = $device\[gm\]" "let gds$index = $device\[gds\]" \
            "let cgg$index = $device\[cgg\] + $device\[cgsol\] + $device\[cgdol\]" \
            "let cgs$index = $device\[cgs\] + $device\[cgsol\]" \
            "let cgd$index = $device\[cgd\] + $device\[cgdol\]" \
            "let cdd$index = $device\[cdd\] + $device\[cgdol\] + $device\[cjd\]" \
            "let vdsat$index = $device\[vdss\]"
        lappend written id$index gm$index gds$index cgg$index cgs$index cgd$index cdd$index vdsat$index
    }
    set bulkVolts [lmap vsb [dict get $grid vsb] {format %g [expr {0.0 - $vsb}]}]
    lappend lines ".control" "save [join $saved]" "set wr_singlescale" "set appendwrite" \
        "foreach temperature [join [dict get $grid temps]]" "option temp=\$temperature" \
        "foreach bulk [join $bulkVolts]" "alter vb dc=\$bulk" \
        "dc vg 0 [lindex [dict get $grid vgs] end] $vgsStep vd 0 [lindex [dict get $grid vds] end] $vdsStep" \
        {*}$totals "wrdata table.txt [join $written]" "end" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Runs of the tables as job, corner and lengths, one a corner or, with perLength, one a corner and length
proc gomid::gmid::jobs {spec corners perLength prefix} {
    variable lengths
    set plan {}
    foreach corner $corners {
        if {$perLength} {
            foreach l $lengths {
                set job [dict create name $prefix/${corner}_[microns $l] deck [deck $spec $corner [list $l]]]
                lappend plan [list $job $corner [list $l]]
            }
        } else {
            lappend plan [list [dict create name $prefix/$corner deck [deck $spec $corner $lengths]] $corner $lengths]
        }
    }
    return $plan
}

# Tables

proc gomid::gmid::Relative {path} {
    set prefix [gomid::flow::root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# A run's wrdata output as table rows of one corner, by temperature, length and bulk voltage, after
# checking that its sweeps, bulk voltages and device temperatures are the grid's
proc gomid::gmid::Convert {folder corner lengths grid chunksVar} {
    upvar 1 $chunksVar chunks
    set path [file join $folder table.txt]
    if {![file isfile $path] || [file size $path] == 0} {
        Fail "gm/ID run $folder wrote no table.txt"
    }
    set temps [dict get $grid temps]
    set vsbs [dict get $grid vsb]
    set vdss [dict get $grid vds]
    set vgss [dict get $grid vgs]
    set count [expr {4 + 8 * [llength $lengths]}]
    set scanFormat "[string repeat {%g } $count]%s"
    set rowFormat "\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\n"
    set perBulk [expr {[llength $vdss] * [llength $vgss]}]
    set perTemp [expr {[llength $vsbs] * $perBulk}]
    set expected [expr {[llength $temps] * $perTemp}]
    foreach temp $temps ti [lsearch -all $temps *] {
        foreach l $lengths {
            foreach vsb $vsbs vi [lsearch -all $vsbs *] {
                set prefix($ti,$l,$vi) "$corner\t$temp\t[format %g $l]\t$vsb\t"
            }
        }
    }

    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }

        # Scan stops at the first field it cannot read, so the last number tells for all. It reads inf as
        # a number, which is refused by its text.
        set values [scan $line $scanFormat]
        if {[lindex $values end-1] eq "" || [lindex $values end] ne "" || [llength $line] != $count
                || [string match -nocase *inf* $line]} {
            close $channel
            Fail "gm/ID run $folder: line [expr {$number + 1}] of table.txt does not hold $count finite numbers"
        }
        if {$number >= $expected} {
            close $channel
            Fail "gm/ID run $folder: table.txt holds more than the $expected rows of the grid"
        }
        set ti [expr {$number / $perTemp}]
        set vi [expr {($number % $perTemp) / $perBulk}]
        set di [expr {($number % $perBulk) / [llength $vgss]}]
        set gi [expr {$number % [llength $vgss]}]
        set vgs [lindex $vgss $gi]
        set vds [lindex $vdss $di]
        lassign $values sweep drain body kelvin
        if {abs($sweep - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6 || abs($body + [lindex $vsbs $vi]) > 1e-6
                || abs($kelvin - [lindex $temps $ti] - 273.15) > 1e-3} {
            close $channel
            Fail "gm/ID run $folder: row [expr {$number + 1}] of table.txt is at VGS $sweep, VDS $drain, VB $body and $kelvin K, not on the grid"
        }
        set first 4
        foreach l $lengths {
            append chunks($ti,$l,$vi) $prefix($ti,$l,$vi) $vds\t$vgs \
                [format $rowFormat {*}[lrange $values $first [expr {$first + 7}]]]
            incr first 8
        }
        incr number
    }
    close $channel
    if {$number != $expected} {
        Fail "gm/ID run $folder: table.txt holds $number rows, the grid $expected"
    }
}

# Write a table whole or not at all, rows ordered by temperature, length, VSB, VDS and VGS
proc gomid::gmid::Write {path header grid chunksVar} {
    upvar 1 $chunksVar chunks
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $header
    puts $channel [join $columns \t]
    foreach ti [lsearch -all [dict get $grid temps] *] {
        foreach l [dict get $grid lengths] {
            foreach vi [lsearch -all [dict get $grid vsb] *] {
                puts -nonewline $channel $chunks($ti,$l,$vi)
            }
        }
    }
    close $channel
    file rename -force $path.tmp $path
}

# Run the tables' simulations and write folder/CORNER.tsv for each corner
proc gomid::gmid::generate {spec folder source args} {
    variable corners
    variable script
    variable width
    variable fingers
    set options [dict merge [dict create -per-length 0 -corners $corners] $args]
    if {[dict size $options] != 2} {
        Fail "gomid::gmid::generate takes -per-length and -corners, not [dict keys $args]"
    }
    set perLength [dict get $options -per-length]
    set prefix [expr {$perLength ? "gmid_per_length" : "gmid"}]
    set grid [grid $spec]
    set plan [jobs $spec [dict get $options -corners] $perLength $prefix]
    puts "gm/ID tables: [llength [dict get $options -corners]] corners, [llength $plan] ngspice runs,\
        [llength [dict get $grid temps]] temperatures x [llength [dict get $grid lengths]] lengths x\
        [llength [dict get $grid vsb]] VSB x [llength [dict get $grid vds]] VDS x [llength [dict get $grid vgs]] VGS"
    set results [gomid::ngspice::run [lmap entry $plan {lindex $entry 0}]]

    set written {}
    foreach corner [dict get $options -corners] {
        set path [file join $folder $corner.tsv]

        # Keep a table that is newer than its run outputs and this file
        set pieces {}
        set newest [file mtime $script]
        foreach entry $plan {
            lassign $entry job jobCorner lengths
            if {$jobCorner eq $corner} {
                set run [dict get $results [dict get $job name] folder]
                lappend pieces $run $lengths
                if {[file exists [file join $run table.txt]]} {
                    set newest [expr {max($newest, [file mtime [file join $run table.txt]])}]
                }
            }
        }
        if {[file exists $path] && [file mtime $path] > $newest} {
            puts "kept $path"
            lappend written $path
            continue
        }

        array unset chunks
        foreach {run lengths} $pieces {
            Convert $run $corner $lengths $grid chunks
        }
        if {[llength $pieces] > 2} {
            set runs "[Relative [file dirname [lindex $pieces 0]]]/${corner}_*"
        } else {
            set runs [Relative [lindex $pieces 0]]
        }
        set header "# gm/ID table of sg13_lv_nmos at corner $corner, generated by gomid tables (lib/gomid/gmid.tcl) from $source. Do not edit.
# ngspice runs $runs. W [microns $width], ng $fingers, values per that width in SI units.
# Capacitances are totals: intrinsic and overlap, and the drain junction in cdd. vdsat is PSP's vdss.
"
        Write $path $header $grid chunks
        array unset chunks
        puts "wrote $path"
        lappend written $path
    }
    return $written
}

# Reading

# A table file as a dictionary, read once a process while the file stays the same
proc gomid::gmid::read {path} {
    variable cache
    set path [file normalize $path]
    if {[catch {file stat $path info}] || $info(type) ne "file"} {
        Fail "gm/ID table $path does not exist (run gomid tables)"
    }
    set identity [list $info(dev) $info(ino) $info(size) $info(mtime) $info(ctime)]
    if {[info exists cache($path)] && [lindex $cache($path) 0] eq $identity} {
        return [lindex $cache($path) 1]
    }
    set table [Parse $path]
    set cache($path) [list $identity $table]
    return $table
}

proc gomid::gmid::forget {} {
    variable cache
    array unset cache
}

# Rows are grouped by corner, temp, l and vsb, and each group runs over the same VDS and VGS grid with VGS
# the faster, both ascending
proc gomid::gmid::Parse {path} {
    variable columns
    set channel [open $path r]
    try {
        # Comment lines, then the column names
        set number 0
        set names {}
        while {[gets $channel line] >= 0} {
            incr number
            if {![string match #* $line]} {
                set names [regexp -all -inline {\S+} $line]
                break
            }
        }
        foreach column $columns {
            if {[llength [lsearch -all -exact $names $column]] != 1} {
                Fail "gm/ID table $path: the column line (line $number) lacks '$column' or holds it twice"
            }
        }
        foreach name $names {
            if {$name ni $columns} {
                Fail "gm/ID table $path: unknown column '$name' on line $number"
            }
        }
        set count [llength $names]
        set scanFormat "[join [lmap name $names {expr {$name eq "corner" ? "%s" : "%g"}}] { }] %s"
        set variables [concat $names extra]

        # Rows, one group at a time
        set groups [dict create]
        set key ""
        lassign {} groupCorner groupTemp groupL groupVsb
        set points {}
        set values {}
        while {[gets $channel line] >= 0} {
            incr number
            if {$line eq ""} {
                continue
            }
            if {[scan $line $scanFormat {*}$variables] != $count || [catch {llength $line} fields] || $fields != $count} {
                Fail "gm/ID table $path: line $number is not a row of $count fields: [string range $line 0 79]"
            }

            # Catch inf and overflows, which scan reads as Inf
            if {!(abs($temp) + abs($l) + abs($vsb) + abs($vds) + abs($vgs) + abs($id) + abs($gm) + abs($gds)
                    + abs($cgg) + abs($cgs) + abs($cgd) + abs($cdd) + abs($vdsat) < 1e300)} {
                Fail "gm/ID table $path: line $number holds a number out of range: [string range $line 0 79]"
            }
            if {$corner ne $groupCorner || $temp != $groupTemp || $l != $groupL || $vsb != $groupVsb} {
                if {$key ne ""} {
                    dict set groups $key [list $points $values]
                }
                lassign [set key [list $corner $temp $l $vsb]] groupCorner groupTemp groupL groupVsb
                if {[dict exists $groups $key]} {
                    Fail "gm/ID table $path: line $number starts the rows of corner $corner, temp $temp, l $l and vsb $vsb again"
                }
                set points {}
                set values {}
            }
            lappend points $vds $vgs
            lappend values $id $gm $gds $cgg $cgs $cgd $cdd $vdsat
        }
        if {$key eq ""} {
            Fail "gm/ID table $path holds no rows"
        }
        dict set groups $key [list $points $values]
    } finally {
        close $channel
    }
    return [Assemble $path $groups]
}

# Check that the groups fill one grid and index them by corner, temperature and length
proc gomid::gmid::Assemble {path groups} {
    set first [lindex [dict get $groups [lindex [dict keys $groups] 0]] 0]

    # VDS and VGS axes from the first group
    set vgsAxis {}
    set vdsAxis {}
    foreach {vds vgs} $first {
        if {$vds != [lindex $first 0]} {
            break
        }
        lappend vgsAxis $vgs
    }
    foreach {vds vgs} [lrange $first 0 end-1] {
        if {[llength $vdsAxis] == 0 || $vds != [lindex $vdsAxis end]} {
            lappend vdsAxis $vds
        }
    }
    set grid {}
    foreach vds $vdsAxis {
        foreach vgs $vgsAxis {
            lappend grid $vds $vgs
        }
    }
    if {$grid ne $first || ![Ascending $vgsAxis] || ![Ascending $vdsAxis]} {
        Fail "gm/ID table $path: the first group's rows are not a VDS and VGS grid with both ascending and VGS the faster"
    }

    # Every group on that grid, every combination present
    set corners {}
    set temps {}
    set lengths {}
    set bulks {}
    dict for {key group} $groups {
        lassign $key corner temp l vsb
        if {[lindex $group 0] ne $first} {
            Fail "gm/ID table $path: the rows of corner $corner, temp $temp, l $l and vsb $vsb are not on the grid of the first group"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        lappend temps $temp
        lappend lengths $l
        lappend bulks $vsb
    }
    set temps [lsort -real -unique $temps]
    set lengths [lsort -real -unique $lengths]
    set bulks [lsort -real -unique $bulks]
    set blocks [dict create]
    foreach corner $corners {
        foreach temp $temps ti [lsearch -all $temps *] {
            foreach l $lengths li [lsearch -all $lengths *] {
                set byBulk {}
                foreach vsb $bulks {
                    if {![dict exists $groups [list $corner $temp $l $vsb]]} {
                        Fail "gm/ID table $path lacks the rows of corner $corner, temp $temp, l $l and vsb $vsb"
                    }
                    lappend byBulk [lindex [dict get $groups [list $corner $temp $l $vsb]] 1]
                }
                dict set blocks $corner,$ti,$li $byBulk
            }
        }
    }
    return [dict create file $path corners $corners temps $temps lengths $lengths vsb $bulks \
        vds $vdsAxis vgs $vgsAxis blocks $blocks]
}

proc gomid::gmid::Ascending {values} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            return 0
        }
    }
    return 1
}

# Lookup

# Index of a value that must be in the table
proc gomid::gmid::Exact {axis value what unit} {
    set index 0
    foreach entry $axis {
        if {abs($entry - $value) <= 1e-9 * max(abs($entry), abs($value))} {
            return $index
        }
        incr index
    }
    Fail "gm/ID table holds no $what of $value $unit (it holds [join $axis {, }])"
}

# Neighbouring indices and the weight of the upper one; outside the axis is an error
proc gomid::gmid::Bracket {axis value what} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, $high - $low)}]
    if {![string is double -strict $value] || $value < $low - $slack || $value > $high + $slack} {
        Fail "$what $value V lies outside the gm/ID table's $low to $high V"
    }
    set last [expr {[llength $axis] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set below 0
    set above $last
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {$value < [lindex $axis $middle]} {
            set above $middle
        } else {
            set below $middle
        }
    }
    set weight [expr {($value - [lindex $axis $below]) / ([lindex $axis $above] - [lindex $axis $below])}]
    return [list $below $above [expr {min(1.0, max(0.0, $weight))}]]
}

proc gomid::gmid::Block {table corner temp l} {
    if {$corner ni [dict get $table corners]} {
        Fail "gm/ID table [dict get $table file] holds no corner '$corner' (it holds [join [dict get $table corners] {, }])"
    }
    set ti [Exact [dict get $table temps] $temp temperature C]
    set li [Exact [dict get $table lengths] $l L m]
    return [dict get $table blocks $corner,$ti,$li]
}

# The eight quantities at grid VGS index g, interpolated over VSB and VDS
proc gomid::gmid::Plane {block vsbBracket vdsBracket count g} {
    lassign $vsbBracket v0 v1 tv
    lassign $vdsBracket d0 d1 td
    set sums {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    foreach vi [list $v0 $v1] wv [list [expr {1.0 - $tv}] $tv] {
        if {$wv == 0.0} {
            continue
        }
        set flat [lindex $block $vi]
        foreach di [list $d0 $d1] wd [list [expr {1.0 - $td}] $td] {
            set weight [expr {$wv * $wd}]
            if {$weight == 0.0} {
                continue
            }
            set at [expr {($di * $count + $g) * 8}]
            set sums [lmap sum $sums value [lrange $flat $at [expr {$at + 7}]] {expr {$sum + $weight * $value}}]
        }
    }
    return $sums
}

proc gomid::gmid::Scaled {values w} {
    variable width
    variable quantities
    set scale [expr {double($w) / $width}]
    set result [dict create]
    foreach name $quantities value $values {
        dict set result $name [expr {$name eq "vdsat" ? $value : $value * $scale}]
    }
    return $result
}

proc gomid::gmid::CheckWidth {w} {
    if {![string is double -strict $w] || $w <= 0} {
        Fail "gm/ID lookup: width '$w' is not a positive number of metres"
    }
}

# id gm gds cgg cgs cgd cdd vdsat of a device of width w; L and temperature must be in the table,
# vsb, vds and vgs are interpolated linearly
proc gomid::gmid::point {table corner temp l vsb vds vgs w} {
    CheckWidth $w
    set block [Block $table $corner $temp $l]
    set vsbBracket [Bracket [dict get $table vsb] $vsb VSB]
    set vdsBracket [Bracket [dict get $table vds] $vds VDS]
    lassign [Bracket [dict get $table vgs] $vgs VGS] g0 g1 tg
    set count [llength [dict get $table vgs]]
    set low [Plane $block $vsbBracket $vdsBracket $count $g0]
    set high [Plane $block $vsbBracket $vdsBracket $count $g1]
    return [Scaled [lmap a $low b $high {expr {$a + $tg * ($b - $a)}}] $w]
}

# Width and VGS for a drain current id at a gm/ID, with what the device then shows. VGS is taken where
# the interpolated gm/ID meets the target on the branch above the current floor.
proc gomid::gmid::size {table corner temp l vsb vds gmid id} {
    variable floor
    variable width
    if {![string is double -strict $gmid] || $gmid <= 0} {
        Fail "gm/ID lookup: gm/ID '$gmid' is not a positive number of S/A"
    }
    CheckWidth $id
    set block [Block $table $corner $temp $l]
    set vsbBracket [Bracket [dict get $table vsb] $vsb VSB]
    set vdsBracket [Bracket [dict get $table vds] $vds VDS]
    set vgsAxis [dict get $table vgs]
    set count [llength $vgsAxis]
    set currents {}
    set gms {}
    for {set g 0} {$g < $count} {incr g} {
        lassign [Plane $block $vsbBracket $vdsBracket $count $g] current gm
        lappend currents $current
        lappend gms $gm
    }
    set where "at $corner, $temp C, L $l m, VSB $vsb V and VDS $vds V"

    # The branch above the floor runs from the last point below it to the top of the grid
    set start $count
    while {$start > 0 && [lindex $currents $start-1] >= $floor} {
        incr start -1
    }
    if {$start > $count - 2} {
        Fail "gm/ID lookup: the table's drain current stays below the floor of $floor A $where"
    }
    set ratios {}
    for {set g $start} {$g < $count} {incr g} {
        lappend ratios [expr {[lindex $gms $g] / [lindex $currents $g]}]
    }
    if {![Ascending [lreverse $ratios]]} {
        Fail "gm/ID lookup: the interpolated gm/ID does not fall with VGS $where"
    }
    if {$gmid > [lindex $ratios 0] || $gmid < [lindex $ratios end]} {
        Fail [format "gm/ID lookup: %g S/A is outside the table's %.4g to %.4g S/A above the floor %s" \
            $gmid [lindex $ratios end] [lindex $ratios 0] $where]
    }

    # Solve gm = gmid * id on the straight lines between the two grid points
    set k 0
    while {$k < [llength $ratios] - 2 && [lindex $ratios $k+1] > $gmid} {
        incr k
    }
    set g [expr {$start + $k}]
    set i0 [lindex $currents $g]
    set i1 [lindex $currents $g+1]
    set m0 [lindex $gms $g]
    set m1 [lindex $gms $g+1]
    set fraction [expr {($gmid * $i0 - $m0) / (($m1 - $m0) - $gmid * ($i1 - $i0))}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    set vgs [expr {[lindex $vgsAxis $g] + $fraction * ([lindex $vgsAxis $g+1] - [lindex $vgsAxis $g])}]

    set unit [point $table $corner $temp $l $vsb $vds $vgs $width]
    set w [expr {$id / [dict get $unit id] * $width}]
    set result [point $table $corner $temp $l $vsb $vds $vgs $w]
    return [dict merge [dict create w $w vgs $vgs] $result]
}

# Invariant 3

# Violations of the order that makes lookup by gm/ID well defined: on every line of a corner, temperature,
# L, VSB and VDS > 0, ID rises strictly with VGS, and gm/ID falls strictly between neighbouring VGS points
# that both carry at least the floor current
proc gomid::gmid::monotonic {path} {
    variable floor
    set table [read $path]
    set count [llength [dict get $table vgs]]
    set vgsAxis [dict get $table vgs]
    set violations {}
    foreach corner [dict get $table corners] {
        foreach temp [dict get $table temps] ti [lsearch -all [dict get $table temps] *] {
            foreach l [dict get $table lengths] li [lsearch -all [dict get $table lengths] *] {
                foreach vsb [dict get $table vsb] flat [dict get $table blocks $corner,$ti,$li] {
                    foreach vds [dict get $table vds] di [lsearch -all [dict get $table vds] *] {
                        if {$vds <= 0} {
                            continue
                        }
                        set where "$corner $temp C L $l VSB $vsb VDS $vds"
                        set at [expr {$di * $count * 8}]
                        set previous ""
                        foreach vgs $vgsAxis {
                            lassign [lrange $flat $at [expr {$at + 1}]] current gm
                            incr at 8
                            if {$previous ne ""} {
                                lassign $previous lastVgs lastCurrent lastRatio
                                if {$current <= $lastCurrent} {
                                    lappend violations "$where: ID does not rise from $lastCurrent A at VGS $lastVgs to $current A at VGS $vgs"
                                } elseif {$lastCurrent >= $floor && $gm / $current >= $lastRatio} {
                                    lappend violations "$where: gm/ID does not fall from $lastRatio S/A at VGS $lastVgs to [expr {$gm / $current}] S/A at VGS $vgs"
                                }
                            }
                            set previous [list $vgs $current [expr {$current > 0 ? $gm / $current : 0.0}]]
                        }
                    }
                }
            }
        }
    }
    return $violations
}
