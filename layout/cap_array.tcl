lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

# A checkerboard gives both groups the same count of edge and corner places,
# so that the ring's effect on the top-plate parasitics is shared evenly.
matched::cap_array -name cap_array -groups {A B} -map {
    ABAB
    BABA
    ABAB
    BABA
}
