# Specification reader tests

package require tcltest 2.5

namespace eval ::gomid::test::spec {
    namespace import ::tcltest::*

    variable repo [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $repo tests cases spec]
    if {[file join $repo lib] ni $::auto_path} {
        set ::auto_path [linsert $::auto_path 0 [file join $repo lib]]
    }
    package require gomid

    # Read a case and return its error code and message
    proc failure {name} {
        variable cases
        if {![catch {gomid::spec::read [file join $cases $name.tcl]} message options]} {
            return [list none "read without error"]
        }
        return [list [dict get $options -errorcode] $message]
    }

    # Run a check with PDK_ROOT unset
    proc without_pdk_root {script} {
        set saved $::env(PDK_ROOT)
        unset ::env(PDK_ROOT)
        try {
            uplevel 1 $script
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    }
}

# Run the tests in a frame of their own, so their variables stay local
apply {{} {
    variable repo
    variable cases

    # Default file

    test spec-1.1 {default file reads and equals the built-in defaults} -body {
        set spec [gomid::spec::read [file join $repo specs xband.tcl]]
        set differences {}
        dict for {key value} [gomid::spec::defaults] {
            if {[lrange [dict get $spec $key] 0 end] ne [lrange $value 0 end]} {
                lappend differences $key
            }
        }
        list [dict keys $spec] $differences
    } -result {{kit band supply temperature current_budget port_impedance corner_libraries bits filter_load spiral_q neutraliser} {}}

    test spec-1.2 {read without a file takes the default file} -body {
        expr {[gomid::spec::read] eq [gomid::spec::defaults]}
    } -result 1

    test spec-1.3 {defaults pass the checks unchanged} -body {
        expr {[gomid::spec::check [gomid::spec::defaults]] eq [gomid::spec::defaults]}
    } -result 1

    test spec-1.4 {no neutralisers, and the bounds of their scale, pass the checks} -body {
        lmap value {0 0.5 2} {
            set spec [gomid::spec::defaults]
            dict set spec neutraliser $value
            dict get [gomid::spec::check $spec] neutraliser
        }
    } -result {0 0.5 2}

    test spec-1.4 {corner libraries resolve to kit files} -body {
        set spec [gomid::spec::defaults]
        set found {}
        foreach which {mos res cap} {
            set path [gomid::spec::corner_lib $spec $which]
            lappend found [file tail $path] [file isfile $path] [file pathtype $path]
        }
        set found
    } -result {cornerMOSlv.lib 1 absolute cornerRES.lib 1 absolute cornerCAP.lib 1 absolute}

    test spec-1.5 {an unknown corner library kind is an error} -body {
        gomid::spec::corner_lib [gomid::spec::defaults] hbt
    } -returnCodes error -match glob -result {spec key 'corner_libraries': no library 'hbt'*}

    # Failing case files
    set number 0
    foreach {name key fragment} {
        unknown_key         coupling         "unknown key 'coupling'"
        tcl_command         set              "unknown key 'set'"
        missing_key         bits             "spec key 'bits' is missing"
        wrong_type_number   current_budget   "'abc' is not a number"
        wrong_type_length   supply           "is not a list of 3 numbers"
        wrong_type_bits     bits             "'4.5' is not an integer"
        unbraced_list       band             "takes exactly one value, got 2"
        twice               bits             "is given twice"
        band_inverted       band             "low edge 12e9 is not below high edge 8e9"
        supply_inverted     supply           "is not strictly ascending"
        band_window         band             "spirals cannot serve"
        corner_missing      corner_libraries "res library 'cornerRESX.lib' does not exist"
        nokit               kit              "kit 'nokit' is not installed under PDK_ROOT"
        garbled             band             "unbalanced braces"
    } {
        incr number
        test spec-2.$number "case $name fails on key $key" -body [list apply {{name key fragment} {
            lassign [failure $name] code message
            list $code [string match "*'$key'*" $message] [string match "*$fragment*" $message]
        } ::gomid::test::spec} $name $key $fragment] -result [list [list GOMID SPEC $key] 1 1]
    }

    # Checks on a dictionary
    test spec-3.1 {unset PDK_ROOT is its own error} -body {
        without_pdk_root {
            catch {gomid::spec::check [gomid::spec::defaults]} message options
        }
        list [dict get $options -errorcode] $message
    } -result {{GOMID SPEC kit} {spec key 'kit': PDK_ROOT is not set, so kit 'ihp-sg13g2' cannot be located}}

    set number 0
    foreach {key value fragment} {
        band             {4e9 6e9}          "edge 4e9 lies outside 5e9..16e9 Hz"
        band             {6e9 13e9}         "13e9 is more than twice 6e9"
        band             {8e9}              "is not a list of 2 numbers"
        band             {8e9 x}            "'x' in '8e9 x' is not a number"
        supply           {1.0 1.2 1.6}      "supply 1.6 lies outside 0.9..1.5 V"
        temperature      {-60 27 125}       "temperature -60 lies outside -55..150 C"
        temperature      {-40 27 27}        "is not strictly ascending"
        current_budget   0                  "0 A is not above zero"
        current_budget   0.2                "0.2 A exceeds 0.1 A"
        port_impedance   5                  "impedance 5 lies outside 10..200 ohm"
        corner_libraries {mos cornerMOSlv.lib res cornerRES.lib} "exactly the keys mos, res and cap"
        corner_libraries {mos ../cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib} "is not a plain file name"
        bits             7                  "7 lies outside 3..6"
        bits             0x5                "'0x5' is not an integer"
        filter_load      5e-15              "load 5e-15 lies outside 10e-15..1e-12 F"
        spiral_q         {50 10e9 27}       "Q 50 lies outside 2..40"
        spiral_q         {10 50e9 27}       "frequency 50e9 lies outside 1e9..40e9 Hz"
        spiral_q         {10 10e9 27 1}     "is not a list of 3 numbers"
        neutraliser      2.01               "scale 2.01 lies outside 0.5..2"
        neutraliser      0.49               "scale 0.49 lies outside 0.5..2"
        neutraliser      none               "'none' is not a number"
        kit              {ihp sg13g2}       "is not a kit name"
    } {
        incr number
        test spec-3.[expr {$number + 1}] "check rejects $key '$value'" -body [list apply {{key value fragment} {
            set spec [gomid::spec::defaults]
            dict set spec $key $value
            catch {gomid::spec::check $spec} message options
            list [dict get $options -errorcode] [string match "spec key '$key'*$fragment*" $message]
        }} $key $value $fragment] -result [list [list GOMID SPEC $key] 1]
    }

    test spec-4.1 {check rejects a key it does not know} -body {
        set spec [gomid::spec::defaults]
        dict set spec coupling 0.8
        gomid::spec::check $spec
    } -returnCodes error -result {unknown key 'coupling'}

    test spec-4.2 {band edges at the window limits pass} -body {
        set spec [gomid::spec::defaults]
        dict set spec band {8e9 16e9}
        dict get [gomid::spec::check $spec] band
    } -result {8e9 16e9}

    test spec-4.3 {a missing file names the file} -body {
        gomid::spec::read [file join $cases no_such_case.tcl]
    } -returnCodes error -match glob -result {cannot read spec file *no_such_case.tcl*}

    cleanupTests
} ::gomid::test::spec}

namespace delete ::gomid::test::spec
