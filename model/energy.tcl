package provide sarmodel::energy 1.0

# Capacitances are in Cu and voltages in V_REF, so every energy is in Cu·V_REF².
namespace eval energy {
    variable c_y 50
    variable reference {
        conventional 1365.3
        split_capacitor 852.3
        energy_saving 563.8
        set_and_down 255.5
        split_threshold 177.75
    }
}

proc energy::bits_of {code bits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "energy: code '$code' is not a whole number from 0 to [expr {(1 << $bits) - 1}]"
    }
    set result {}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend result [expr {($code >> $i) & 1}]
    }
    return $result
}

# Binary array of 2^(n-1), ..., 2, 1 Cu and one terminating unit
proc energy::binary_array {n} {
    set caps {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lappend caps [expr {1 << $i}]
    }
    lappend caps 1
    return $caps
}

# Charge that V_REF delivers when the bottom plates of an array with a
# floating top plate move from one state to another (1 = V_REF, 0 = ground).
# With V_REF as the unit this is also the energy.
proc energy::step {caps before after} {
    if {[llength $before] != [llength $caps] || [llength $after] != [llength $caps]} {
        error "energy: a state must give one bottom plate for each of the [llength $caps] capacitors"
    }
    set total 0
    set moved 0
    foreach c $caps b $before a $after {
        set total [expr {$total + $c}]
        set moved [expr {$moved + $c * ($a - $b)}]
    }
    set shift [expr {double($moved) / $total}]
    set drawn 0.0
    foreach c $caps b $before a $after {
        if {$a == 1} {
            set drawn [expr {$drawn + $c * ($a - $b - $shift)}]
        }
    }
    return $drawn
}

proc energy::sequence {caps states} {
    set total 0.0
    set previous [lindex $states 0]
    foreach state [lrange $states 1 end] {
        set total [expr {$total + [step $caps $previous $state]}]
        set previous $state
    }
    return $total
}

# CONVENTIONAL SCHEME
# Bottom-plate sampling as in Section II of the reference: after the hold
# every bottom plate is at ground, bit 1 is tried first, and each decision
# keeps or drops the bit on trial while the next bit is tried.
proc energy::conventional {code bits} {
    set decided [bits_of $code $bits]
    set caps [binary_array $bits]
    set state [lrepeat [llength $caps] 0]
    set states [list $state]
    lset state 0 1
    lappend states $state
    for {set i 0} {$i < $bits - 1} {incr i} {
        lset state $i [lindex $decided $i]
        lset state [expr {$i + 1}] 1
        lappend states $state
    }
    return [sequence $caps $states]
}

# A differential conventional converter: the negative array switches as the
# positive one does for the complementary code.
proc energy::conventional_differential {code bits} {
    set complement [expr {(1 << $bits) - 1 - $code}]
    return [expr {[conventional $code $bits] + [conventional $complement $bits]}]
}

# Closed form for the conventional scheme, counting both arrays
proc energy::conventional_closed_form {bits} {
    set sum 0.0
    for {set i 1} {$i <= $bits} {incr i} {
        set sum [expr {$sum + pow(2, $bits + 1 - 2 * $i) * ((1 << $i) - 1)}]
    }
    return $sum
}

# SPLIT-THRESHOLD SCHEME
# CNX holds 2^(n-2), ..., 1 Cu for bits 1 to n-1 and a terminating unit,
# every bottom plate at V_REF after sampling. Bit i that resolves to 1 sends
# its capacitor to ground at the start of cycle i+1. Bit n switches nothing.
proc energy::cnx {code bits} {
    set decided [bits_of $code $bits]
    set caps [binary_array [expr {$bits - 1}]]
    set state [lrepeat [llength $caps] 1]
    set states [list $state]
    for {set i 0} {$i < $bits - 1} {incr i} {
        lset state $i [expr {1 - [lindex $decided $i]}]
        lappend states $state
    }
    return [sequence $caps $states]
}

# Equations 4 and 5 of the reference, evaluated directly
proc energy::cnx_equation5 {code bits} {
    set decided [bits_of $code $bits]
    set total [expr {1 << ($bits - 1)}]
    set connected $total
    set v_x 0.0
    set energy 0.0
    for {set i 2} {$i <= $bits} {incr i} {
        set previous_x $v_x
        if {[lindex $decided [expr {$i - 2}]]} {
            set v_x [expr {$v_x + pow(2, -($i - 1))}]
            set connected [expr {$connected - ($total >> ($i - 1))}]
        }
        set energy [expr {$energy + $connected * ($v_x - $previous_x)}]
    }
    return $energy
}

# C_R is charged to V_REF once per conversion. The reference counts the
# charge from 0 V, while in steady state C_R starts from the V_REF/2^n that
# the last halving left on it.
proc energy::cny {bits c_y {convention reference}} {
    switch -- $convention {
        reference {return [expr {double($c_y)}]}
        steady {return [expr {$c_y * (1.0 - pow(2, -$bits))}]}
        default {error "energy: unknown CNY convention '$convention' (reference or steady)"}
    }
}

# SET-AND-DOWN (MONOTONIC) SCHEME
# Two arrays of 2^(n-2), ..., 1 Cu and a terminating unit, sampled on their
# top plates with every bottom plate at V_REF. Bit 1 is decided without
# switching, and after each decision the capacitor of that bit goes to
# ground in the array on the higher side.
proc energy::set_and_down {code bits} {
    set decided [bits_of $code $bits]
    set caps [binary_array [expr {$bits - 1}]]
    set positive [lrepeat [llength $caps] 1]
    set negative $positive
    set energy 0.0
    for {set i 0} {$i < $bits - 1} {incr i} {
        if {[lindex $decided $i]} {
            set next $positive
            lset next $i 0
            set energy [expr {$energy + [step $caps $positive $next]}]
            set positive $next
        } else {
            set next $negative
            lset next $i 0
            set energy [expr {$energy + [step $caps $negative $next]}]
            set negative $next
        }
    }
    return $energy
}

# PER-CODE TABLE AND MEANS
proc energy::table {bits c_y} {
    set rows {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set one [conventional $code $bits]
        set two [conventional_differential $code $bits]
        set x [cnx $code $bits]
        set y [cny $bits $c_y reference]
        lappend rows [list $code $one $two $x $y [expr {$x + $y}] [set_and_down $code $bits]]
    }
    return $rows
}

proc energy::mean {rows column} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row $column]}]
    }
    return [expr {$sum / [llength $rows]}]
}

proc energy::figures {bits c_y} {
    set rows [table $bits $c_y]
    set cnx [mean $rows 3]
    set figures [list \
        conventional_one_array [mean $rows 1] \
        conventional_two_arrays [mean $rows 2] \
        conventional_closed_form [conventional_closed_form $bits] \
        cnx $cnx \
        cny_reference [cny $bits $c_y reference] \
        cny_steady [cny $bits $c_y steady] \
        split_threshold [mean $rows 5] \
        split_threshold_steady [expr {$cnx + [cny $bits $c_y steady]}] \
        set_and_down [mean $rows 6]]
    return [list rows $rows figures $figures]
}

# REPORT
proc energy::report {bits c_y figures} {
    variable reference
    set f [dict create {*}$figures]
    set full [expr {1 << $bits}]
    set half [expr {1 << ($bits - 1)}]
    set compared [expr {$bits == 10 && $c_y == 50}]
    set lines {}
    lappend lines "Switching energy drawn from V_REF per conversion, $bits bits, C_Y = $c_y Cu,"
    lappend lines "mean over the [expr {1 << $bits}] output codes, in Cu·V_REF²."
    lappend lines ""
    lappend lines [format "%-38s %10s %10s %11s  %s" scheme model reference difference convention]
    set entries [list \
        "conventional, one array" conventional_one_array conventional \
            "one single-ended array of $full Cu, bottom-plate sampling, the $bits switching steps" \
        "conventional, two arrays" conventional_two_arrays conventional \
            "both arrays of a differential converter, the negative one switching for the complementary code" \
        "conventional, closed form" conventional_closed_form conventional \
            "sum over i of 2^(N+1-2i)(2^i-1), which counts both arrays" \
        "split threshold, CNX" cnx {} \
            "CNX of $half Cu, equations 4 and 5, charge drawn while the bits switch" \
        "split threshold, CNY" cny_reference {} \
            "C_R charged from 0 V to V_REF once per conversion" \
        "split threshold, CNX and CNY" split_threshold split_threshold \
            "one array of $half Cu with C_R, as equation 5 and C_Y·V_REF² count it" \
        "split threshold, steady state" split_threshold_steady split_threshold \
            "as above, with C_R recharged from the V_REF/$full left by the last halving" \
        "set and down, two arrays" set_and_down set_and_down \
            "two arrays of $half Cu, top-plate sampling, one capacitor down per decision after bit 1"]
    foreach {label key ref about} $entries {
        set value [dict get $f $key]
        if {$ref eq "" || !$compared} {
            lappend lines [format "%-38s %10.2f %10s %11s  %s" $label $value - - $about]
        } else {
            set printed [dict get $reference $ref]
            lappend lines [format "%-38s %10.2f %10s %+11.2f  %s" $label $value $printed [expr {$value - $printed}] $about]
        }
    }
    if {$compared} {
        foreach {label ref} {"split capacitor" split_capacitor "energy saving" energy_saving} {
            lappend lines [format "%-38s %10s %10s %11s  %s" $label "not recomputed" [dict get $reference $ref] - \
                "the reference names the scheme only by citation and does not describe its switching"]
        }
    }
    lappend lines ""
    set capacitance [format "total capacitance of the split-threshold ADC: %g Cu (CNX %d, C_R %g, C_G %g)" \
        [expr {$half + 2 * $c_y}] $half $c_y $c_y]
    if {$compared} {
        append capacitance ", the reference prints 612 Cu"
        lappend lines $capacitance "Every reference figure is a comparison and gates nothing."
    } else {
        lappend lines $capacitance "The reference figures are for 10 bits and C_Y = 50 Cu, so none is printed."
    }
    return [join $lines \n]
}

proc energy::write_table {path rows} {
    set channel [open $path w]
    puts $channel "# generated by model/energy.tcl; switching energy per output code in Cu·V_REF²"
    puts $channel "code,conventional_one_array,conventional_two_arrays,split_cnx,split_cny,split_total,set_and_down"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] ,]
    }
    close $channel
}

# FIG. 5 OF THE REFERENCE, AS SVG
proc energy::write_plot {path rows} {
    set width 780
    set height 420
    set left 70
    set right 250
    set top 20
    set bottom 50
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set codes [llength $rows]
    set y_max 0.0
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            if {$value > $y_max} {set y_max $value}
        }
    }
    set y_top [expr {ceil($y_max / 500.0) * 500}]
    set x_of [list apply {{code codes left plot_w} {expr {$left + $plot_w * double($code) / ($codes - 1)}}}]
    set y_of [list apply {{value y_top top plot_h} {expr {$top + $plot_h * (1.0 - $value / $y_top)}}}]

    set svg {}
    lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend svg "<!-- generated by model/energy.tcl -->"
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # axes and grid
    for {set value 0} {$value <= $y_top} {set value [expr {$value + 500}]} {
        set y [format %.1f [{*}$y_of $value $y_top $top $plot_h]]
        lappend svg "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $plot_w}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[format %.0f $value]</text>"
    }
    for {set code 0} {$code <= $codes} {incr code 128} {
        set shown [expr {min($code, $codes - 1)}]
        set x [format %.1f [{*}$x_of $shown $codes $left $plot_w]]
        lappend svg "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $plot_h}]\" stroke=\"#dddddd\"/>"
        lappend svg "<text x=\"$x\" y=\"[expr {$top + $plot_h + 16}]\" text-anchor=\"middle\">$code</text>"
    }
    lappend svg "<rect x=\"$left\" y=\"$top\" width=\"$plot_w\" height=\"$plot_h\" fill=\"none\" stroke=\"black\"/>"
    lappend svg "<text x=\"[expr {$left + $plot_w / 2}]\" y=\"[expr {$height - 10}]\" text-anchor=\"middle\">output code</text>"
    lappend svg "<text transform=\"translate(18,[expr {$top + $plot_h / 2}]) rotate(-90)\" text-anchor=\"middle\">switching energy (Cu·V_REF²)</text>"

    # curves
    set curves {
        2 #1f77b4 "conventional, two arrays"
        1 #ff7f0e "conventional, one array"
        5 #2ca02c "split threshold, CNX and CNY"
    }
    set legend_y [expr {$top + 10}]
    foreach {column colour label} $curves {
        set points {}
        foreach row $rows {
            lappend points [format %.1f,%.1f [{*}$x_of [lindex $row 0] $codes $left $plot_w] [{*}$y_of [lindex $row $column] $y_top $top $plot_h]]
        }
        lappend svg "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"0.8\" points=\"[join $points { }]\"/>"
        set x [expr {$left + $plot_w + 12}]
        lappend svg "<line x1=\"$x\" y1=\"$legend_y\" x2=\"[expr {$x + 20}]\" y2=\"$legend_y\" stroke=\"$colour\" stroke-width=\"2\"/>"
        lappend svg "<text x=\"[expr {$x + 26}]\" y=\"[expr {$legend_y + 4}]\">$label</text>"
        incr legend_y 20
    }
    lappend svg "</svg>"

    set channel [open $path w]
    puts $channel [join $svg \n]
    close $channel
}

proc energy::main {arguments} {
    set bits 10
    set c_y $energy::c_y
    set table ""
    set plot ""
    foreach {option value} $arguments {
        switch -- $option {
            -bits {set bits $value}
            -cy {set c_y $value}
            -table {set table $value}
            -plot {set plot $value}
            default {error "energy: unknown option '$option' (-bits, -cy, -table, -plot)"}
        }
    }
    if {[llength $arguments] % 2} {
        error "energy: option '[lindex $arguments end]' has no value"
    }
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 16} {
        error "energy: -bits must be a whole number from 2 to 16"
    }
    if {![string is double -strict $c_y] || $c_y <= 0} {
        error "energy: -cy must be a positive number of unit capacitors"
    }
    set result [figures $bits $c_y]
    puts [report $bits $c_y [dict get $result figures]]
    if {$table ne ""} {
        write_table $table [dict get $result rows]
    }
    if {$plot ne ""} {
        write_plot $plot [dict get $result rows]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {energy::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
