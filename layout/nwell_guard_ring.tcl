lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::guard_ring -name nwell_guard_ring -type n -box {0 0 10 10}
