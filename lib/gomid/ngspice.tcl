# ngspice runner

namespace eval ::gomid::ngspice {
    variable kit ihp-sg13g2
    variable program ngspice
    variable jobs ""
    variable peak 0
    variable buildRoot ""
    variable reserved {deck.sp .spiceinit run.log console.log rc}
    variable pools
    variable poolCount 0

    # Log lines that mean the run went wrong, as ngspice 45 words them
    variable errorPatterns {
        {^\s*error}
        {error:}
        {^\s*\.?meas\S*\s.*\sfailed!?\s*$}
        {no such vector}
        {no such command}
        {is not available or has zero length}
        {could not find a valid modelname}
        {unable to find definition of model}
        {^\s*unknown}
        {expression err}
        {formula\(\) error}
        {undefined parameter}
        {cannot compute substitute}
        {simulation\(s\) aborted}
        {timestep too small}
        {dc solution failed}
        {fatal error}
    }
}

proc ::gomid::ngspice::root {args} {
    variable buildRoot
    if {[llength $args] > 1} {
        return -code error "wrong # args: should be \"gomid::ngspice::root ?folder?\""
    }
    if {[llength $args] == 1} {
        set buildRoot [lindex $args 0]
        if {$buildRoot ne ""} {
            set buildRoot [file normalize $buildRoot]
        }
    }
    if {$buildRoot eq ""} {
        return [file join [pwd] build runs]
    }
    return $buildRoot
}

proc ::gomid::ngspice::Fail {name message} {
    return -code error -level 2 -errorcode [list GOMID NGSPICE $name] $message
}

# Setup

proc ::gomid::ngspice::Executable {} {
    variable program
    if {[string first / $program] >= 0} {
        if {[file isfile $program] && [file executable $program]} {
            return [file normalize $program]
        }
        return ""
    }
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach directory [split $::env(PATH) :] {
        if {$directory eq ""} {
            set directory .
        }
        set path [file join $directory $program]
        if {[file isfile $path] && [file executable $path]} {
            return [file normalize $path]
        }
    }
    return ""
}

proc ::gomid::ngspice::KitInit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail setup "ngspice: PDK_ROOT is not set, so the $kit .spiceinit and models cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        Fail setup "ngspice: $path does not exist (is $kit installed under PDK_ROOT?)"
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    if {$text ne "" && [string index $text end] ne "\n"} {
        append text \n
    }
    append text "set num_threads=1\nset rndseed=1\n"
    return $text
}

proc ::gomid::ngspice::DefaultJobs {} {
    variable jobs
    if {$jobs ne ""} {
        return $jobs
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Job checks

proc ::gomid::ngspice::CheckName {name} {
    if {$name eq "" || [file pathtype $name] ne "relative"} {
        Fail $name "ngspice: run name '$name' must be a relative folder name"
    }
    foreach part [split $name /] {
        if {$part in {"" . ..} || [string match *.tmp $part]} {
            Fail $name "ngspice: run name '$name' has a bad part '$part'"
        }
    }
}

proc ::gomid::ngspice::CheckFile {name file} {
    variable reserved
    if {$file eq "" || [file pathtype $file] ne "relative" || $file in $reserved} {
        Fail $name "ngspice: run '$name' cannot use the file name '$file'"
    }
    foreach part [split $file /] {
        if {$part in {"" . ..}} {
            Fail $name "ngspice: run '$name' cannot use the file name '$file'"
        }
    }
}

proc ::gomid::ngspice::CheckJobs {jobs} {
    set names {}
    set checked {}
    foreach job $jobs {
        if {[catch {dict size $job}] || ![dict exists $job name] || ![dict exists $job deck]} {
            Fail job "ngspice: a job must be a dictionary with at least name and deck: '$job'"
        }
        set name [dict get $job name]
        CheckName $name
        if {$name in $names} {
            Fail $name "ngspice: run name '$name' is given twice"
        }

        # A run folder is replaced whole, so it cannot hold another run
        foreach other $names {
            if {[string first $other/ $name] == 0 || [string first $name/ $other] == 0} {
                Fail $name "ngspice: run '$name' and run '$other' would nest one folder in the other"
            }
        }
        lappend names $name
        foreach key [dict keys $job] {
            if {$key ni {name deck files measures outputs}} {
                Fail $name "ngspice: run '$name' has an unknown field '$key'"
            }
        }
        set full [dict merge {files {} measures {} outputs {}} $job]
        if {[catch {dict size [dict get $full files]}]} {
            Fail $name "ngspice: files of run '$name' must be pairs of name and text"
        }
        foreach file [concat [dict keys [dict get $full files]] [dict get $full outputs]] {
            CheckFile $name $file
        }
        lappend checked $full
    }
    return $checked
}

# Folder contents

proc ::gomid::ngspice::WriteFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto utf-8 $text]
    close $channel
}

proc ::gomid::ngspice::ReadBytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc ::gomid::ngspice::Inputs {job spiceinit} {
    set inputs [list deck.sp [dict get $job deck] .spiceinit $spiceinit]
    dict for {file text} [dict get $job files] {
        lappend inputs $file $text
    }
    return $inputs
}

# A finished folder is kept when every input is byte-identical and ngspice exited 0
proc ::gomid::ngspice::Reusable {folder inputs} {
    set rcFile [file join $folder rc]
    if {![file isfile $rcFile] || [string trim [ReadBytes $rcFile]] ne "0"} {
        return 0
    }
    if {![file isfile [file join $folder run.log]]} {
        return 0
    }
    dict for {file text} $inputs {
        set path [file join $folder $file]
        if {![file isfile $path] || [ReadBytes $path] ne [encoding convertto utf-8 $text]} {
            return 0
        }
    }
    return 1
}

# Pool

proc ::gomid::ngspice::run {jobs args} {
    variable pools
    variable poolCount
    variable peak
    variable program

    set limit [DefaultJobs]
    foreach {option value} $args {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    Fail setup "ngspice: -jobs takes a positive count, not '$value'"
                }
                set limit $value
            }
            default {
                Fail setup "ngspice: unknown option '$option' (use -jobs N)"
            }
        }
    }
    if {[llength $args] % 2} {
        Fail setup "ngspice: option '[lindex $args end]' has no value"
    }

    # Stop before any run when the tool or the kit is missing
    set executable [Executable]
    if {$executable eq ""} {
        Fail setup "ngspice: no executable '$program' on PATH"
    }
    set spiceinit [KitInit]
    set jobs [CheckJobs $jobs]
    set base [root]

    # Prepare the folders and queue what must run
    set pool [incr poolCount]
    set pools($pool,queue) {}
    set pools($pool,running) 0
    set pools($pool,finished) 0
    set peak 0
    foreach job $jobs {
        set name [dict get $job name]
        set folder [file join $base $name]
        if {[file isdirectory $folder] && ![file exists [file join $folder deck.sp]]
                && [llength [glob -nocomplain -directory $folder *]]} {
            Fail $name "ngspice: $folder exists and is not a run folder, so it is left alone"
        }
    }
    foreach job $jobs {
        set name [dict get $job name]
        set folder [file join $base $name]
        set inputs [Inputs $job $spiceinit]
        set pools($pool,problem,$name) ""
        if {[Reusable $folder $inputs]} {
            continue
        }
        set scratch $folder.tmp
        file delete -force $scratch
        file mkdir $scratch
        dict for {file text} $inputs {
            WriteFile [file join $scratch $file] $text
        }
        lappend pools($pool,queue) [list $name $folder $scratch]
    }

    # Run at most limit processes at once
    set waiting [llength $pools($pool,queue)]
    while {$pools($pool,running) < $limit && [llength $pools($pool,queue)]} {
        Launch $pool $executable
    }
    while {$pools($pool,finished) < $waiting} {
        vwait [namespace current]::pools($pool,finished)
    }

    # Check the runs in job order
    set results {}
    set failures {}
    foreach job $jobs {
        set name [dict get $job name]
        set folder [file join $base $name]
        set problem $pools($pool,problem,$name)
        if {$problem eq "" && [catch {Collect $job $folder} result]} {
            set problem $result
        }
        if {$problem ne ""} {
            lappend failures $name $folder $problem
            continue
        }
        dict set results $name $result
    }
    array unset pools $pool,*

    if {[llength $failures]} {
        lassign $failures name folder problem
        set message "ngspice run '$name' failed in $folder: $problem"
        if {[llength $failures] > 3} {
            append message "\n[expr {[llength $failures] / 3}] of [llength $jobs] runs failed:"
            foreach {other otherFolder otherProblem} $failures {
                append message "\n  $otherFolder: $otherProblem"
            }
        }
        Fail $name $message
    }
    return $results
}

proc ::gomid::ngspice::Launch {pool executable} {
    variable pools
    variable peak
    variable kit

    set pools($pool,queue) [lassign $pools($pool,queue) entry]
    lassign $entry name folder scratch

    # Start ngspice inside its folder with the kit set for this process only
    set saved {}
    foreach setting {PDK OMP_NUM_THREADS} {
        if {[info exists ::env($setting)]} {
            dict set saved $setting $::env($setting)
        }
    }
    set here [pwd]
    try {
        set ::env(PDK) $kit
        set ::env(OMP_NUM_THREADS) 1
        cd $scratch
        set channel [open |[list $executable -b deck.sp -o run.log < /dev/null 2>@1] rb]
    } on error message {
        set pools($pool,problem,$name) "could not start ngspice: $message"
        incr pools($pool,finished)
        return
    } finally {
        cd $here
        foreach setting {PDK OMP_NUM_THREADS} {
            if {[dict exists $saved $setting]} {
                set ::env($setting) [dict get $saved $setting]
            } else {
                unset -nocomplain ::env($setting)
            }
        }
    }

    incr pools($pool,running)
    if {$pools($pool,running) > $peak} {
        set peak $pools($pool,running)
    }
    set pools($pool,console,$name) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::Drain $pool $executable $channel $entry]
}

proc ::gomid::ngspice::Drain {pool executable channel entry} {
    variable pools
    lassign $entry name folder scratch

    if {[catch {read $channel} text]} {
        set text ""
    } elseif {![eof $channel]} {
        append pools($pool,console,$name) $text
        return
    }
    append pools($pool,console,$name) $text

    # Close blocking, so the exit status is reported
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set rc 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set rc [lindex $code 2] }
            CHILDKILLED { set rc "killed by [lindex $code 2]" }
            default { set rc "close failed: $message" }
        }
    }

    # Keep the folder whole, then take the next job
    try {
        WriteFile [file join $scratch console.log] [encoding convertfrom utf-8 $pools($pool,console,$name)]
        WriteFile [file join $scratch rc] $rc\n
        file delete -force $folder
        file mkdir [file dirname $folder]
        file rename $scratch $folder
    } on error message {
        set pools($pool,problem,$name) "could not keep the run folder: $message"
    }
    unset pools($pool,console,$name)
    incr pools($pool,running) -1
    if {[llength $pools($pool,queue)]} {
        Launch $pool $executable
    }
    incr pools($pool,finished)
}

# Results

proc ::gomid::ngspice::Collect {job folder} {
    set rc [string trim [ReadBytes [file join $folder rc]]]
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        return -code error "exit code $rc and no run.log"
    }

    set title [string trim [lindex [split [dict get $job deck] \n] 0]]
    set found [log_errors $log $title]
    set console [file join $folder console.log]
    if {[file isfile $console]} {
        lappend found {*}[log_errors $console $title]
    }
    if {$rc ne "0" || [llength $found]} {
        set problem "exit code $rc"
        if {[llength $found]} {
            append problem "; the log shows [join [lrange $found 0 2] { | }]"
            if {[llength $found] > 3} {
                append problem " and [expr {[llength $found] - 3}] more"
            }
        }
        return -code error $problem
    }

    # Measures must be finite numbers
    set values [measures $log]
    set measured {}
    foreach measure [dict get $job measures] {
        if {![dict exists $values $measure]} {
            return -code error "measure '$measure' is not in run.log"
        }
        set value [dict get $values $measure]
        if {![IsNumber $value]} {
            return -code error "measure '$measure' is '$value', not a finite number"
        }
        dict set measured $measure $value
    }

    # Outputs must be non-empty tables of numbers
    set outputs {}
    foreach output [dict get $job outputs] {
        set path [file join $folder $output]
        if {![file isfile $path]} {
            return -code error "output file '$output' was not written"
        }
        if {[file size $path] == 0} {
            return -code error "output file '$output' is empty"
        }
        if {[catch {read_table $path} table]} {
            return -code error $table
        }
        if {[llength $table] == 0} {
            return -code error "output file '$output' holds no rows"
        }
        dict set outputs $output $path
    }

    return [dict create folder $folder rc 0 measures $measured outputs $outputs]
}

# The deck title is echoed in the log, so it is skipped to avoid matching its own words
proc ::gomid::ngspice::log_errors {path {title ""}} {
    variable errorPatterns
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set found {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set text [string trim $line]
        if {[string match "Circuit: *" $text] || ($title ne "" && $text eq $title)} {
            continue
        }
        foreach pattern $errorPatterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found "[file tail $path]:$number: [string trim $line]"
                break
            }
        }
    }
    close $channel
    return $found
}

proc ::gomid::ngspice::IsNumber {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    scan $text %g number
    return [expr {abs($number) <= 1.7976931348623157e308}]
}

proc ::gomid::ngspice::measures {logfile} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[-+]?(?:nan|inf(?:inity)?)}
    set pattern "^\\s*(\[^\\s=\]+)\\s*=\\s*($number)(?:\\s|\$)"
    set channel [open $logfile r]
    fconfigure $channel -encoding iso8859-1
    set values {}
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase -- $pattern $line -> name value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

proc ::gomid::ngspice::read_table {file} {
    if {[catch {open $file r} channel]} {
        return -code error -errorcode [list GOMID NGSPICE table] "cannot read table $file: $channel"
    }
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![IsNumber $field]} {
                close $channel
                return -code error -errorcode [list GOMID NGSPICE table] \
                    "table $file line $number is not numbers: [string range $line 0 79]"
            }
            scan $field %g value
            lappend row $value
        }
        lappend rows $row
    }
    close $channel
    return $rows
}
