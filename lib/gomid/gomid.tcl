# gomid package
package require Tcl 8.6

namespace eval ::gomid {
    variable home [file dirname [file normalize [info script]]]
    variable version 0.1
}

# Load the parts in name order
foreach ::gomid::part [lsort [glob -nocomplain -directory $::gomid::home *.tcl]] {
    if {[file tail $::gomid::part] in {gomid.tcl pkgIndex.tcl}} {
        continue
    }
    uplevel #0 [list source -encoding utf-8 $::gomid::part]
}
unset ::gomid::part

package provide gomid $::gomid::version
