lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched
matched::guard_ring -name guard_ring -type p -box {0 0 10 10}
