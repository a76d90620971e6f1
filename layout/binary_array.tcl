lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

# Six bits of 32 units down to 1, and the termination unit, in an 8 x 8 core
set map [matched::binary_map -bits 6 -rows 8 -columns 8]
matched::cap_array -name binary_array -routing under -width 4.5 -length 4.5 \
    -map [dict get $map map] -groups [dict get $map groups] \
    -off_centroid [dict get $map off_centroid]
