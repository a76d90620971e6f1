lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::device_pair -name nmos_pair -type n -width 6.0 -length 3.0 -fingers 4 -guard 1
