# Area per unit of cap_array in both routing modes, for the table in
# doc/library.md. Run from the project's root:
#   MAGIC_SCRIPT=doc/array_area.tcl magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lib/run_magic.tcl
lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

set dir [file join build area]
set checkerboard {}
for {set r 0} {$r < 16} {incr r} {
    lappend checkerboard [string repeat [expr {$r % 2 ? "BA" : "AB"}] 16]
}
set binary [matched::binary_map -bits 9 -rows 16 -columns 32]
set cases [list \
    2 [dict create map $checkerboard groups {A B} off_centroid {}] \
    10 $binary]

puts "| groups | routing | pitch (um) | cell (um) | area per unit (um2) |"
puts "|---|---|---|---|---|"
foreach {count map} $cases {
    foreach routing {channel under} {
        set result [matched::cap_array -dir $dir -name area_${count}_$routing -routing $routing \
            -width 4.5 -length 4.5 -map [dict get $map map] -groups [dict get $map groups] \
            -off_centroid [dict get $map off_centroid]]
        lassign [dict get $result bbox] x1 y1 x2 y2
        lassign [dict get $result pitch] pitch_x pitch_y
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        puts [format "| %d | %s | %.2f x %.2f | %.2f x %.2f | %.1f |" $count $routing \
            $pitch_x $pitch_y $width $height [expr {$width * $height / 512.0}]]
    }
}
