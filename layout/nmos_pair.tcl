lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::device_pair -name nmos_pair -type n -width 1.0 -length 0.5 -fingers 4 -guard 1
