namespace eval matched {
    variable binary_bits_most 25
}

# BINARY MAP
# Every unit is paired with its mirror through the core's centre, so a group
# built of whole pairs has its centroid exactly at the centre. The pairs are
# taken from the centre outwards, from the two diagonals of quadrants in
# turn (Thue-Morse order, which uses both diagonals equally in any group of
# two or more pairs), and dealt out by the ruler sequence: every second pair
# to the largest group, every fourth to the next, and so on. Each group so
# reaches from the centre to the edge. The innermost pair holds the two
# single units, the last bit and the termination.
proc matched::binary_map {args} {
    variable binary_bits_most
    set caller matched::binary_map
    set o [options $caller {-bits 6 -rows 8 -columns 8} $args]
    set bits [count $caller -bits [dict get $o -bits] 1 $binary_bits_most]
    set rows [count $caller -rows [dict get $o -rows] 2]
    set columns [count $caller -columns [dict get $o -columns] 2]
    if {$rows % 2 || $columns % 2} {
        error "$caller: the map pairs every unit with its mirror through the centre, so -rows and -columns must be even, got $rows x $columns"
    }
    set units [expr {1 << $bits}]
    if {$rows * $columns < $units} {
        error "$caller: $bits bits need $units units with the termination, and a core of $rows x $columns holds [expr {$rows * $columns}]"
    }

    # Groups from the largest to the single unit, then the termination
    set letters [split ABCDEFGHIJKLMNOPQRSTUVWXYZ ""]
    set groups [lrange $letters 0 $bits]
    set sizes [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        dict set sizes [lindex $groups $k] [expr {1 << ($bits - 1 - $k)}]
    }
    dict set sizes [lindex $groups $bits] 1

    # Pairs by diagonal, nearest the centre first
    set diagonals {{} {}}
    for {set r 0} {$r < $rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dx [expr {2 * $c - ($columns - 1)}]
            set dy [expr {($rows - 1) - 2 * $r}]
            set diagonal [expr {$dx < 0}]
            lset diagonals $diagonal [linsert [lindex $diagonals $diagonal] end \
                [list [expr {$dx * $dx + $dy * $dy}] [expr {abs($dx)}] $r $c]]
        }
    }
    set diagonals [lmap list $diagonals {lsort -integer -index 0 [lsort -integer -index 1 $list]}]

    set map [lrepeat $rows [lrepeat $columns .]]
    set next {0 0}
    for {set j 0} {$j < $units / 2} {incr j} {
        set diagonal [expr {[popcount $j] % 2}]
        set index [lindex $next $diagonal]
        lset next $diagonal [expr {$index + 1}]
        lassign [lindex $diagonals $diagonal $index] -> -> r c
        set mirror_r [expr {$rows - 1 - $r}]
        set mirror_c [expr {$columns - 1 - $c}]
        if {$j == 0} {
            lset map $r $c [lindex $groups $bits-1]
            lset map $mirror_r $mirror_c [lindex $groups $bits]
            continue
        }
        set group [lindex $groups [trailing_zeros $j]]
        lset map $r $c $group
        lset map $mirror_r $mirror_c $group
    }

    return [dict create \
        map [lmap row $map {join $row ""}] \
        groups $groups \
        units $sizes \
        off_centroid [lrange $groups $bits-1 $bits]]
}

proc matched::count {caller option value least {most ""}} {
    if {![string is integer -strict $value]} {
        error "$caller: $option must be a whole number, got '$value'"
    }
    if {$value < $least || ($most ne "" && $value > $most)} {
        set range "at least $least"
        if {$most ne ""} {
            set range "from $least to $most"
        }
        error "$caller: $option must be $range, got $value"
    }
    return [expr {$value + 0}]
}

proc matched::popcount {value} {
    set count 0
    for {} {$value > 0} {set value [expr {$value >> 1}]} {
        incr count [expr {$value & 1}]
    }
    return $count
}

proc matched::trailing_zeros {value} {
    set count 0
    while {($value & 1) == 0} {
        set value [expr {$value >> 1}]
        incr count
    }
    return $count
}
