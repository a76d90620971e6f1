lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::finger_cap -name finger_cap -fingers 8 -length 6.3 -width 0.14 -space 0.14
