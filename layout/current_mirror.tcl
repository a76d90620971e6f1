lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::current_mirror -name current_mirror -width 3.0 -length 6.0 -fingers 4 -ratio 1
