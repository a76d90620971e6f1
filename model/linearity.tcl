package provide sarmodel::linearity 1.0
source [file join [file dirname [info script]] input.tcl]

namespace eval linearity {
    # Printed for every figure that cannot be formed, far outside any limit
    variable out_of_limit 1024
}

# DNL AND INL
# levels holds T(1) ... T(2^n - 1). Endpoint fit: the line through the first
# and the last transition. DNL of code k is its width less one LSB, for
# k = 1 ... 2^n - 2; INL at transition k is its distance from the line.
proc linearity::dnl_inl {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "linearity: [llength $levels] transition levels are too few for a DNL"
    }
    set first [lindex $levels 0]
    set last [lindex $levels end]
    set lsb [expr {double($last - $first) / ($count - 1)}]
    if {$lsb <= 0} {
        error "linearity: the last transition level ($last) is not above the first ($first)"
    }

    set dnl {}
    for {set k 1} {$k < $count} {incr k} {
        lappend dnl [expr {([lindex $levels $k] - [lindex $levels [expr {$k - 1}]]) / $lsb - 1.0}]
    }
    set inl {}
    set k 0
    foreach level $levels {
        lappend inl [expr {($level - $first) / $lsb - $k}]
        incr k
    }

    set result [dict create lsb $lsb dnl $dnl inl $inl]
    foreach {name values} [list dnl $dnl inl $inl] {
        set high_code 1
        set low_code 1
        set high [lindex $values 0]
        set low $high
        set code 1
        foreach value $values {
            if {$value > $high} {
                set high $value
                set high_code $code
            }
            if {$value < $low} {
                set low $value
                set low_code $code
            }
            incr code
        }
        dict set result ${name}_max $high
        dict set result ${name}_max_code $high_code
        dict set result ${name}_min $low
        dict set result ${name}_min_code $low_code
    }
    return $result
}

# BEHAVIOURAL CONVERTER
# In bit cycle i the comparator sees V+ = VIN - a_x * (weights of the bits
# already resolved to 1) and V- = a_y * level(i), and decides 1 when
# V+ - V- reaches its offset. weights has n-1 entries, levels and offsets n.
proc linearity::check_converter {weights levels offsets} {
    set bits [llength $levels]
    if {$bits < 2} {
        error "linearity: a converter needs at least two CNY levels"
    }
    if {[llength $weights] != $bits - 1} {
        error "linearity: [llength $weights] CNX weights given for $bits CNY levels, [expr {$bits - 1}] expected"
    }
    if {[llength $offsets] != $bits} {
        error "linearity: [llength $offsets] comparator offsets given for $bits bit cycles"
    }
    return $bits
}

proc linearity::code_of {vin weights levels a_x a_y offsets} {
    set bits [llength $levels]
    set code 0
    set x 0.0
    for {set i 0} {$i < $bits} {incr i} {
        set threshold [expr {$a_x * $x + $a_y * [lindex $levels $i] + [lindex $offsets $i]}]
        set code [expr {$code << 1}]
        if {$vin >= $threshold} {
            incr code
            if {$i < $bits - 1} {
                set x [expr {$x + [lindex $weights $i]}]
            }
        }
    }
    return $code
}

# The threshold at which code k-1 meets code k when every decision before it
# goes as in k: the decision at the lowest bit that is set in k.
proc linearity::thresholds {weights levels a_x a_y offsets} {
    set bits [check_converter $weights $levels $offsets]
    set result {}
    for {set k 1} {$k < (1 << $bits)} {incr k} {
        set x 0.0
        for {set i 0} {$i < $bits} {incr i} {
            set bit [expr {($k >> ($bits - 1 - $i)) & 1}]
            set rest [expr {$k & ((1 << ($bits - 1 - $i)) - 1)}]
            if {$bit && $rest == 0} {
                lappend result [expr {$a_x * $x + $a_y * [lindex $levels $i] + [lindex $offsets $i]}]
                break
            }
            if {$bit} {
                set x [expr {$x + [lindex $weights $i]}]
            }
        }
    }
    return $result
}

# A binary search never runs backwards, so the converter's code rises with
# VIN and steps only at thresholds. T(k) is the lowest threshold at which the
# code reaches k, which also holds when codes are missing.
proc linearity::transitions {weights levels a_x a_y offsets} {
    set bits [check_converter $weights $levels $offsets]
    set candidates [lsort -real -unique [thresholds $weights $levels $a_x $a_y $offsets]]
    set result {}
    set k 1
    foreach vin $candidates {
        set code [code_of $vin $weights $levels $a_x $a_y $offsets]
        while {$k <= $code} {
            lappend result $vin
            incr k
        }
    }
    if {[llength $result] != (1 << $bits) - 1} {
        error "linearity: the converter reached code [expr {$k - 1}] at its highest threshold"
    }
    return $result
}

# HALVING
# The largest distance of a level from g * V_REF / 2^i, in LSB of the CNX
# gain g, which is the sum of the measured steps over (2^(n-1) - 1)/2^(n-1)
# of V_REF.
proc linearity::halving {steps levels vref} {
    set bits [llength $levels]
    set sum 0.0
    foreach step $steps {
        set sum [expr {$sum + $step}]
    }
    set full [expr {1 << ($bits - 1)}]
    set gain [expr {$sum / (double($full - 1) / $full * $vref)}]
    set lsb [expr {$gain * $vref / (1 << $bits)}]
    set worst 0.0
    set worst_cycle 1
    set i 1
    foreach level $levels {
        set error [expr {abs($level - $gain * $vref / (1 << $i)) / $lsb}]
        if {$error > $worst} {
            set worst $error
            set worst_cycle $i
        }
        incr i
    }
    return [dict create gain $gain halving $worst cycle $worst_cycle]
}

# INPUT FILES
proc linearity::read_levels {path bits} {
    set levels {}
    foreach record [input::records $path linearity] {
        set line [lindex $record 0]
        foreach field [lrange $record 1 end] {
            lappend levels [input::number $field "linearity: $path line $line"]
        }
    }
    set expected [expr {(1 << $bits) - 1}]
    if {[llength $levels] != $expected} {
        error "linearity: $path holds [llength $levels] transition levels, $expected expected for $bits bits"
    }
    return $levels
}

# Records: 'vref V', 'a_x A', 'a_y A', 'weight I V', 'level I V' and
# 'offset I V'. A weight or a level that the bench could not measure is
# written 'missing'.
proc linearity::read_converter {path bits} {
    set data [dict create]
    set counts [dict create weight [expr {$bits - 1}] level $bits offset $bits]
    foreach record [input::records $path linearity] {
        set fields [lassign $record line key]
        set where "linearity: $path line $line"
        switch -- $key {
            vref - a_x - a_y {
                if {[llength $fields] != 1} {
                    error "$where: '$key' takes one value"
                }
                if {[dict exists $data $key]} {
                    error "$where: '$key' is given twice"
                }
                dict set data $key [input::number [lindex $fields 0] $where]
            }
            weight - level - offset {
                if {[llength $fields] != 2} {
                    error "$where: '$key' takes a bit number and a value"
                }
                lassign $fields index value
                set index [input::whole $index $where]
                if {$index < 1 || $index > [dict get $counts $key]} {
                    error "$where: $key $index is outside 1 to [dict get $counts $key] for $bits bits"
                }
                if {[dict exists $data $key,$index]} {
                    error "$where: $key $index is given twice"
                }
                if {$value eq "missing" && $key ne "offset"} {
                    dict set data $key,$index missing
                } else {
                    dict set data $key,$index [input::number $value $where]
                }
            }
            default {
                error "$where: unknown record '$key'"
            }
        }
    }
    foreach key {vref a_x a_y} {
        if {![dict exists $data $key]} {
            error "linearity: $path gives no '$key'"
        }
    }
    set result [dict create vref [dict get $data vref] a_x [dict get $data a_x] a_y [dict get $data a_y] missing {}]
    dict for {key count} $counts {
        set values {}
        for {set i 1} {$i <= $count} {incr i} {
            if {![dict exists $data $key,$i]} {
                error "linearity: $path gives no $key $i"
            }
            set value [dict get $data $key,$i]
            if {$value eq "missing"} {
                dict lappend result missing "$key of bit $i"
            }
            lappend values $value
        }
        dict set result ${key}s $values
    }
    return $result
}

# REPORT
# Six decimals, so that a figure past a limit never prints on it
proc linearity::printed {value} {
    set text [format %.6f $value]
    if {$text eq "-0.000000"} {
        set text 0.000000
    }
    return $text
}

proc linearity::print_dnl_inl {figures} {
    foreach name {dnl inl} {
        set what [string toupper $name]
        puts [format "linearity: most positive %s %+.4f LSB at code %d, most negative %+.4f LSB at code %d" $what \
            [dict get $figures ${name}_max] [dict get $figures ${name}_max_code] \
            [dict get $figures ${name}_min] [dict get $figures ${name}_min_code]]
        puts "${name}_lsb = [printed [dict get $figures ${name}_max]]"
        puts "${name}_lsb = [printed [dict get $figures ${name}_min]]"
    }
}

proc linearity::main {arguments} {
    variable out_of_limit
    set bits 10
    set rest [lassign $arguments command]
    if {[llength $rest] == 3 && [lindex $rest 0] eq "-bits"} {
        set bits [input::whole [lindex $rest 1] "linearity: -bits"]
        set rest [lrange $rest 2 end]
    }
    if {[llength $rest] != 1 || $command ni {levels converter}} {
        error "usage: linearity.tcl levels|converter ?-bits N? FILE"
    }
    if {$bits < 2 || $bits > 16} {
        error "linearity: -bits must be from 2 to 16"
    }
    set path [lindex $rest 0]

    if {$command eq "levels"} {
        print_dnl_inl [dnl_inl [read_levels $path $bits]]
        return
    }

    set data [read_converter $path $bits]
    set missing [dict get $data missing]
    if {[llength $missing]} {
        puts "linearity: no [join $missing {, no }] (the bit resolved to 0 in the bench), so every figure is printed out of limit"
        foreach name {dnl_lsb dnl_lsb inl_lsb inl_lsb halving_lsb} sign {{} - {} - {}} {
            puts "$name = $sign$out_of_limit"
        }
        return
    }
    lassign [lmap key {weights levels offsets a_x a_y vref} {dict get $data $key}] weights levels offsets a_x a_y vref
    print_dnl_inl [dnl_inl [transitions $weights $levels $a_x $a_y $offsets]]
    set steps [lmap weight $weights {expr {$a_x * $weight}}]
    set seen [lmap level $levels {expr {$a_y * $level}}]
    set halving [halving $steps $seen $vref]
    puts [format "linearity: largest halving error in bit cycle %d" [dict get $halving cycle]]
    puts "halving_lsb = [printed [dict get $halving halving]]"
    puts [format "gain_x = %.6f" [dict get $halving gain]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
