source [file join [file dirname [info script]] waveform.tcl]

namespace eval cny {
    namespace import ::waveform::crossings
    variable columns {time v(vr) v(vg) v(vm) v(vref) v(vdda) v(r_b) v(g_en) v(sy_en) v(a_en) v(clk)}
    variable cycles 10
    variable codes 1024       ;# one LSB is V(VREF) over this
    variable near 0.001       ;# share of VDDA where a rising control leaves its rail
    variable far 0.999        ;# and where a falling one leaves its rail
}

# WAVEFORM
proc cny::read_waveform {path} {
    variable columns
    return [waveform::read_waveform $path $columns true]
}

# Times at which a control crosses a share of VDDA in the given direction,
# with VDDA taken at each time point.
proc cny::edges {waveform name share direction} {
    set margin [lmap v [dict get $waveform $name] supply [dict get $waveform v(vdda)] {
        expr {$v - $share * $supply}
    }]
    dict set waveform margin $margin
    return [crossings $waveform margin 0.0 $direction]
}

# A node is read at the last time point before a control leaves its rail,
# because a fast edge couples into the nodes within picoseconds.
proc cny::before {waveform name t} {
    set times [dict get $waveform time]
    set i [waveform::locate $times $t]
    if {[lindex $times $i] == $t && $i > 0} {
        incr i -1
    }
    return [lindex [dict get $waveform $name] $i]
}

proc cny::lsb {waveform t} {
    variable codes
    set reference [before $waveform v(vref) $t]
    if {$reference <= 0} {
        error "V(VREF) is [format %.4f $reference] V at [format %.3f [expr {$t * 1e9}]] ns"
    }
    return [expr {$reference / $codes}]
}

# INSTANTS
# Each switch event of the ten bit cycles, as a dict of lists of times.
proc cny::instants {waveform} {
    variable cycles
    variable near
    variable far
    set events [list \
        sy_close v(sy_en) $near rise "S_Y closings (SY_EN rising)" \
        sy_open v(sy_en) $far fall "S_Y openings (SY_EN falling)" \
        g_open v(g_en) $far fall "G openings (G_EN falling)" \
        a_close v(a_en) $near rise "A closings (A_EN rising)" \
        clk v(clk) $near rise "CLK edges (CLK rising)"]
    set instants [dict create]
    foreach {key name share direction what} $events {
        set times [edges $waveform $name $share $direction]
        if {[llength $times] != $cycles} {
            error "[llength $times] $what, expected $cycles"
        }
        dict set instants $key $times
    }

    set closings [dict get $instants sy_close]
    foreach close $closings a [dict get $instants a_close] edge [dict get $instants clk] \
            next [lrange $closings 1 end] i [lsearch -all $closings *] {
        set cycle [expr {$i + 1}]
        if {$close >= $a || $a >= $edge} {
            error [format "cycle %d out of order: S_Y closes at %.3f ns, A at %.3f ns and CLK rises at %.3f ns" \
                $cycle [expr {$close * 1e9}] [expr {$a * 1e9}] [expr {$edge * 1e9}]]
        }
        if {$next ne "" && $next <= $edge} {
            error [format "cycle %d out of order: CLK rises at %.3f ns, after S_Y closes again at %.3f ns" \
                $cycle [expr {$edge * 1e9}] [expr {$next * 1e9}]]
        }
    }
    return $instants
}

# NETLIST
# The cards of one subcircuit of a netlist, continuation lines joined.
proc cny::subckt_cards {path cell} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set cards {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    set inside 0
    set found {}
    set count 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$path: subcircuit $cell has no .ends"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                incr count
                set inside 1
            }
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            lappend found $card
        }
    }
    if {$count == 0} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {$count > 1} {
        error "$path: $count subcircuits $cell"
    }
    return $found
}

# A capacitance in farads, as a plain number or with a scale suffix, which
# may carry the unit after it (0.2f or 0.2fF).
proc cny::farads {value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]f?)?$} $value -> number suffix]} {
        error "'$value' is no capacitance"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scales [string tolower [string index $suffix 0]]]
    }
    set result [expr {$number * $factor}]
    if {$result != $result || abs($result) == Inf} {
        error "'$value' is no capacitance"
    }
    return $result
}

# The capacitor cards of cny as {node node farads}.
proc cny::capacitors {path} {
    set capacitors {}
    foreach card [subckt_cards $path cny] {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4 || [catch {farads [lindex $words 3]} value]} {
            error "$path: capacitor not read: [string trim $card]"
        }
        lappend capacitors [list {*}[lrange $words 1 2] $value]
    }
    if {[llength $capacitors] == 0} {
        error "$path: subcircuit cny holds no capacitor, so it was extracted without parasitics"
    }
    return $capacitors
}

proc cny::coupling {path} {
    set total 0.0
    foreach capacitor [capacitors $path] {
        lassign $capacitor first second value
        set pair [lsort [list [string tolower $first] [string tolower $second]]]
        if {$pair eq {vg vr}} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# FIGURES
proc cny::figures {path netlist} {
    variable cycles
    set coupling [coupling $netlist]
    set waveform [read_waveform $path]
    set instants [instants $waveform]

    set t [lindex [dict get $instants sy_close] 0]
    set level [expr {([before $waveform v(vr) $t] - [before $waveform v(vref) $t]) / [lsb $waveform $t]}]

    set settle 0.0
    foreach t [dict get $instants sy_open] {
        set shared [expr {abs([before $waveform v(vr) $t] - [before $waveform v(vg) $t]) / [lsb $waveform $t]}]
        set settle [expr {max($settle, $shared)}]
    }
    foreach t [dict get $instants g_open] {
        set settle [expr {max($settle, abs([before $waveform v(vg) $t]) / [lsb $waveform $t])}]
    }

    set edges [dict get $instants clk]
    set minus [lmap t $edges {before $waveform v(vm) $t}]
    set t [lindex [dict get $instants a_close] 0]
    set held [before $waveform v(vg) $t]
    if {$held == 0} {
        error "C_G holds 0 V at [format %.3f [expr {$t * 1e9}]] ns, as A closes in cycle 1"
    }
    set gain [expr {[lindex $minus 0] / $held}]

    set halving -1.0
    for {set i 1} {$i <= $cycles} {incr i} {
        set t [lindex $edges $i-1]
        set ideal [expr {$gain * [before $waveform v(vref) $t] / 2.0 ** $i}]
        set deviation [expr {abs([lindex $minus $i-1] - $ideal) / [lsb $waveform $t]}]
        if {$deviation > $halving} {
            set halving $deviation
            set worst $i
        }
    }
    return [dict create level $level settle $settle minus $minus gain $gain halving $halving \
        halving_level $worst coupling $coupling]
}

proc cny::report {figures} {
    set lines {}
    lappend lines [format "c_r_level_lsb = %.4f" [dict get $figures level]]
    lappend lines [format "settle_lsb = %.4f" [dict get $figures settle]]
    foreach value [dict get $figures minus] {
        lappend lines [format "v_minus_mv = %.4f" [expr {$value * 1e3}]]
    }
    lappend lines [format "gain_y = %.6f" [dict get $figures gain]]
    lappend lines [format "halving_block_lsb = %.5f" [dict get $figures halving]]
    lappend lines [format "halving_level = %d" [dict get $figures halving_level]]
    lappend lines [format "vr_vg_coupling_ff = %.4f" [expr {[dict get $figures coupling] * 1e15}]]
    return [join $lines \n]
}

# Run as signoff's post script, which finds the waveform in SIGNOFF_DIR and
# the netlist in SIGNOFF_NETLIST, or by hand with -waveform and -netlist.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path cny.txt
    if {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) cny.txt]
    }
    set netlist ""
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh benches/cny.tcl \[-waveform PATH\] \[-netlist PATH\]"
        exit 1
    }
    foreach {option value} $argv {
        switch -- $option {
            -waveform {set path $value}
            -netlist {set netlist $value}
            default {
                puts stderr "usage: tclsh benches/cny.tcl \[-waveform PATH\] \[-netlist PATH\]"
                exit 1
            }
        }
    }
    if {$netlist eq ""} {
        puts stderr "cny: no netlist (SIGNOFF_NETLIST or -netlist)"
        exit 1
    }
    if {[catch {puts [cny::report [cny::figures $path $netlist]]} message]} {
        puts stderr "cny: $message"
        exit 1
    }
}
