# ngspice runner

namespace eval ::gomid::ngspice {
    variable kit ihp-sg13g2
    variable program ngspice
    variable jobs ""
    variable peak 0
    variable buildRoot ""
    variable reserved {deck.sp .spiceinit inputs.key run.log console.log rc}
    variable pools
    variable poolCount 0

    # Per process caches of the reuse key, by path and file identity
    variable hasher ""
    variable versions
    variable digests
    variable cardCache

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
    # nproc takes OMP_NUM_THREADS for the count it prints, and every run sets that to 1, so it is left out here;
    # the processors that the process may use still count
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count]
            || $count < 1} {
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

# A finished folder is kept when every input, inputs.key among them, is byte-identical and ngspice exited 0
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

# Reuse key

# Use coreutils sha256sum, because tcllib's sha256 runs in pure Tcl here and was fifty times slower on
# the kit's largest model file
proc ::gomid::ngspice::Hasher {} {
    variable hasher
    if {$hasher eq ""} {
        set found [auto_execok sha256sum]
        if {$found eq ""} {
            Fail setup "ngspice: no sha256sum on PATH, so run folders cannot be keyed"
        }
        set hasher [lindex $found 0]
    }
    return $hasher
}

# Cache by inode and ctime as well, because a copy that keeps mtime and size still changes ctime
proc ::gomid::ngspice::Identity {path} {
    if {[catch {file stat $path info}]} {
        return ""
    }
    return [list $info(dev) $info(ino) $info(size) $info(mtime) $info(ctime)]
}

# Cache only files last changed before the previous second, because a second write within the same
# second leaves the times as they were
proc ::gomid::ngspice::Settled {identity} {
    lassign $identity dev ino size mtime ctime
    return [expr {max($mtime, $ctime) < [clock seconds] - 1}]
}

proc ::gomid::ngspice::version {executable} {
    variable versions
    set identity [Identity $executable]
    if {[info exists versions($executable)] && [lindex $versions($executable) 0] eq $identity} {
        return [lindex $versions($executable) 1]
    }
    if {[catch {exec $executable --version < /dev/null 2>@1} output]} {
        Fail setup "ngspice: '$executable --version' failed, so run folders cannot be keyed: [string range $output 0 199]"
    }
    foreach line [split $output \n] {
        if {[regexp {ngspice-[0-9]} $line]} {
            if {[Settled $identity]} {
                set versions($executable) [list $identity [string trim $line]]
            }
            return [string trim $line]
        }
    }
    Fail setup "ngspice: '$executable --version' printed no ngspice-N version line: [string range $output 0 199]"
}

# SHA-256 of a file, or "" when it cannot be read
proc ::gomid::ngspice::Digest {path} {
    variable digests
    set identity [Identity $path]
    if {$identity eq ""} {
        return ""
    }
    if {[info exists digests($path)] && [lindex $digests($path) 0] eq $identity} {
        return [lindex $digests($path) 1]
    }
    if {[catch {exec [Hasher] -- $path 2>@1} output]} {
        return ""
    }
    if {![regexp {^\\?([0-9a-f]{64}) } $output -> digest]} {
        Fail setup "ngspice: sha256sum printed '[string range $output 0 99]' for $path"
    }
    if {[Settled $identity]} {
        set digests($path) [list $identity $digest]
    }
    return $digest
}

# The .include and .lib cards of a deck or library, in order
proc ::gomid::ngspice::Cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trimleft $line " \t"]
        if {[regexp -nocase {^\.inc\S*(.*)$} $line -> rest]} {
            # Quoted names may hold spaces, bare ones end at blanks or a ; comment
            set rest [string trimleft $rest " \t"]
            if {[regexp {^(["'])(.*?)\1} $rest -> quote name] || [regexp {^[^\s;]+} $rest name]} {
                lappend cards [list include $name]
            } else {
                lappend cards [list include ""]
            }
        } elseif {[regexp -nocase {^\.endl} $line]} {
            lappend cards [list endl]
        } elseif {[regexp -nocase {^\.lib\S*(.*)$} $line -> rest]} {
            # Blanks and quotes separate the words, as ngspice reads a .lib card
            set words [regexp -all -inline {[^\s"']+} $rest]
            if {[llength $words] == 1} {
                lappend cards [list section [lindex $words 0]]
            } elseif {[llength $words] > 1} {
                lappend cards [list call {*}[lrange $words 0 1]]
            }
        }
    }
    return $cards
}

proc ::gomid::ngspice::FileCards {path} {
    variable cardCache
    set identity [Identity $path]
    if {[info exists cardCache($path)] && [lindex $cardCache($path) 0] eq $identity} {
        return [lindex $cardCache($path) 1]
    }
    set channel [open $path rb]
    set cards [Cards [read $channel]]
    close $channel
    if {[Settled $identity]} {
        set cardCache($path) [list $identity $cards]
    }
    return $cards
}

# Drop . and resolve .. by the text alone
proc ::gomid::ngspice::Lexical {path} {
    set parts {}
    foreach part [file split $path] {
        if {$part eq "."} {
            continue
        }
        if {$part eq ".." && [llength $parts] > 1} {
            set parts [lrange $parts 0 end-1]
            continue
        }
        lappend parts $part
    }
    return [file join {*}$parts]
}

proc ::gomid::ngspice::Realpath {path} {
    set path [file normalize $path]
    for {set hop 0} {$hop < 40 && [file type $path] eq "link"} {incr hop} {
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    return $path
}

# $NAME and ${NAME} from the environment, with PDK set to the kit as the runner sets it
proc ::gomid::ngspice::Expand {word} {
    variable kit
    set word [string trim $word "'\""]
    set result ""
    while {[regexp -indices {\$(\{[A-Za-z_][A-Za-z0-9_]*\}|[A-Za-z_][A-Za-z0-9_]*)} $word span]} {
        lassign $span first last
        set name [string trim [string range $word [expr {$first + 1}] $last] "{}"]
        if {$name eq "PDK"} {
            set value $kit
        } elseif {[info exists ::env($name)]} {
            set value $::env($name)
        } else {
            return ""
        }
        append result [string range $word 0 [expr {$first - 1}]] $value
        set word [string range $word [expr {$last + 1}] end]
    }
    return $result$word
}

# Folders ngspice searches for a relative name: its built-in list, then the .spiceinit settings
proc ::gomid::ngspice::SourcePath {spiceinit executable} {
    if {[info exists ::env(SPICE_LIB_DIR)] && $::env(SPICE_LIB_DIR) ne ""} {
        set library $::env(SPICE_LIB_DIR)
    } else {
        set library [file join [file dirname [file dirname [Realpath $executable]]] share ngspice]
    }
    set folders [list . [file join $library scripts]]
    foreach line [split $spiceinit \n] {
        if {![regexp -nocase {^\s*(?:set|setcs)\s+sourcepath\s*=\s*\((.*)\)} $line -> inner]} {
            continue
        }
        set next {}
        foreach word [regexp -all -inline {\S+} $inner] {
            if {[string equal -nocase $word {$sourcepath}]} {
                lappend next {*}$folders
            } elseif {[set folder [Expand $word]] ne ""} {
                lappend next $folder
            }
        }
        set folders $next
    }
    return $folders
}

# A path as ngspice would stat it in the run folder: {job NAME PATH}, {disk REALPATH PATH} or ""
proc ::gomid::ngspice::Locate {scanVar path} {
    upvar 1 $scanVar scan
    if {[file pathtype $path] eq "absolute"} {
        if {[file isfile $path]} {
            return [list disk [Realpath $path] $path]
        }
        return ""
    }
    set folder [dict get $scan folder]
    set full [Lexical [file join $folder $path]]
    if {[string first $folder/ $full] == 0} {
        set name [string range $full [string length $folder/] end]
        if {[dict exists $scan inputs $name]} {
            return [list job $name $path]
        }
        return ""
    }
    if {[file isfile $full]} {
        return [list disk [Realpath $full] $path]
    }
    return ""
}

# The file ngspice opens for a name found in a file of folder dir: the run folder and the source path
# first, then dir (inp_pathresolve_at of ngspice 45)
proc ::gomid::ngspice::Resolve {scanVar name dir} {
    upvar 1 $scanVar scan
    if {[string match ~/* $name] && [info exists ::env(HOME)]} {
        set name [file join $::env(HOME) [string range $name 2 end]]
    }
    if {[file pathtype $name] eq "absolute" || $dir eq ""} {
        return [SearchFor scan $name]
    }
    set found [SearchFor scan ./$name]
    if {$found eq ""} {
        set found [SearchFor scan $dir/$name]
    }
    return $found
}

proc ::gomid::ngspice::SearchFor {scanVar path} {
    upvar 1 $scanVar scan
    set found [Locate scan $path]
    if {$found ne "" || [file pathtype $path] eq "absolute"} {
        return $found
    }
    foreach folder [dict get $scan sourcepath] {
        set found [Locate scan $folder/$path]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

proc ::gomid::ngspice::Record {scanVar found} {
    upvar 1 $scanVar scan
    lassign $found kind name
    if {$kind ne "disk" || [dict exists $scan files $name]} {
        return 1
    }
    set digest [Digest $name]
    if {$digest eq ""} {
        dict lappend scan missing "unreadable $name"
        return 0
    }
    dict set scan files $name $digest
    return 1
}

# The cards of a file with every .include read in place, as inp_read does
proc ::gomid::ngspice::Flatten {scanVar found dir depth} {
    upvar 1 $scanVar scan
    lassign $found kind name
    if {$kind eq "job"} {
        set cards [Cards [dict get $scan inputs $name]]
    } elseif {[catch {FileCards $name} cards]} {
        dict lappend scan missing "unreadable $name"
        return {}
    }
    set flat {}
    foreach card $cards {
        if {[lindex $card 0] ne "include"} {
            lappend flat $card
            continue
        }
        set included [lindex $card 1]
        if {$depth >= 64} {
            dict lappend scan missing "include $included nested more than 64 deep"
            continue
        }
        set inner [Resolve scan $included $dir]
        if {$inner eq ""} {
            dict lappend scan missing "include $included"
            continue
        }
        if {[Record scan $inner]} {
            lappend flat {*}[Flatten scan $inner [file dirname [lindex $inner 2]] [expr {$depth + 1}]]
        }
    }
    return $flat
}

# A .lib call reads the whole library file, then only the named section's own .lib calls
proc ::gomid::ngspice::Section {scanVar library section dir depth} {
    upvar 1 $scanVar scan
    set found [Resolve scan $library $dir]
    if {$found eq ""} {
        dict lappend scan missing "library $library"
        return
    }
    if {![Record scan $found]} {
        return
    }
    lassign $found kind name path
    set habitat [expr {$kind eq "disk" ? [file dirname $name] : [file dirname $path]}]
    set visit [list $kind $name [string tolower $section]]
    if {[dict exists $scan sections $visit]} {
        return
    }
    dict set scan sections $visit 1
    if {$depth >= 64} {
        dict lappend scan missing "library $library nested more than 64 deep"
        return
    }

    set inside 0
    set seen 0
    foreach card [Flatten scan $found $habitat [expr {$depth + 1}]] {
        lassign $card type first second
        if {!$inside} {
            if {$type eq "section" && [string equal -nocase $first $section]} {
                set inside 1
                set seen 1
            }
        } elseif {$type eq "endl"} {
            break
        } elseif {$type eq "call"} {
            Section scan $first $second $habitat [expr {$depth + 1}]
        }
    }
    if {!$seen} {
        dict lappend scan missing "section $section of $library"
    }
}

# The key of a run folder: ngspice's version line and the SHA-256 of every file outside the folder that
# the deck reads through .include and .lib, or that the .spiceinit loads with osdi. Complete is 0 when a
# name cannot be found, so the folder is never reused and ngspice reports the name itself.
proc ::gomid::ngspice::inputs_key {folder inputs} {
    variable program
    set executable [Executable]
    if {$executable eq ""} {
        Fail setup "ngspice: no executable '$program' on PATH"
    }
    set version [version $executable]
    set spiceinit [expr {[dict exists $inputs .spiceinit] ? [dict get $inputs .spiceinit] : ""}]
    set scan [dict create folder [Lexical [file normalize $folder]] inputs $inputs \
        sourcepath [SourcePath $spiceinit $executable] files {} missing {} sections {}]

    # Follow the deck's cards
    foreach card [Flatten scan {job deck.sp deck.sp} . 0] {
        if {[lindex $card 0] eq "call"} {
            Section scan [lindex $card 1] [lindex $card 2] . 0
        }
    }

    # Add the OSDI models that the .spiceinit loads
    foreach line [split $spiceinit \n] {
        if {![regexp -nocase {^\s*(?:pre_)?osdi\s+(.+?)\s*$} $line -> word]} {
            continue
        }
        set path [Expand $word]
        set found [expr {$path eq "" ? "" : [SearchFor scan $path]}]
        if {$found eq ""} {
            dict lappend scan missing "osdi $word"
        } else {
            Record scan $found
        }
    }

    set lines [list \
        "* Generated by gomid::ngspice::run (lib/gomid/ngspice.tcl), the key of this run folder." \
        "* The folder is reused only while this file is written again byte for byte." \
        [list version $version]]
    foreach path [lsort [dict keys [dict get $scan files]]] {
        lappend lines [list file [dict get $scan files $path] $path]
    }
    foreach what [lsort -unique [dict get $scan missing]] {
        lappend lines [list missing $what]
    }
    return [dict create text "[join $lines \n]\n" complete [expr {[llength [dict get $scan missing]] == 0}]]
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
    Hasher
    version $executable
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
        set key [inputs_key $folder $inputs]
        dict set inputs inputs.key [dict get $key text]
        if {[dict get $key complete] && [Reusable $folder $inputs]} {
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
