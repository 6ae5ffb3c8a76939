# gomid package index
package ifneeded gomid 0.1 [list source -encoding utf-8 [file join $dir gomid.tcl]]
