lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::device_pair -name pmos_pair -type p -width 6.0 -length 3.0 -fingers 4 -guard 1
