lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::unit_cap -name unit_cap
