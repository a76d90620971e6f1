namespace eval waveform {
    namespace export read_waveform locate value_at crossings
}

# WAVEFORM
# A file from ngspice's wrdata with wr_singlescale and wr_vecnames: a header
# of vector names, then one row of numbers for each time point. Every one of
# the columns must be in the header, and with exact set it must hold them
# alone and in their order.
proc waveform::read_waveform {path columns {exact false}} {
    set channel [open $path]
    set header [gets $channel]
    set text [read $channel]
    close $channel
    set names [regexp -all -inline {\S+} $header]
    foreach name $columns {
        if {$name ni $names} {
            error "$path: no column $name in the header"
        }
    }
    if {$exact} {
        foreach name $names {
            if {$name ni $columns} {
                error "$path: extra column $name in the header"
            }
        }
        if {[join $names] ne [join $columns]} {
            error "$path: the header reads '[join $names]' instead of '[join $columns]'"
        }
    }
    set count [llength $names]
    set format "[string repeat {%g } $count]%s"
    set table [lrepeat $count {}]
    set number 1
    set previous -Inf
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [scan $line $format]
        if {[llength $values] != $count + 1 || "" in [lrange $values 0 end-1] || [lindex $values end] ne ""} {
            error "$path: garbled line $number: [string trim $line]"
        }
        foreach value [lrange $values 0 end-1] {
            if {$value != $value || abs($value) == Inf} {
                error "$path: line $number holds $value: [string trim $line]"
            }
        }
        set time [lindex $values 0]
        if {$time <= $previous} {
            error "$path: time does not increase at line $number"
        }
        set previous $time
        set index 0
        foreach value [lrange $values 0 end-1] {
            lset table $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $table 0]] < 2} {
        error "$path: fewer than two time points"
    }
    set waveform [dict create]
    foreach name $names column $table {
        dict set waveform $name $column
    }
    return $waveform
}

# The index of the last time point at or before t.
proc waveform::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "time [format %.4g $t] s is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc waveform::value_at {waveform name t} {
    set times [dict get $waveform time]
    set values [dict get $waveform $name]
    set i [locate $times $t]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t1 [lindex $times $i]
    set t2 [lindex $times $i+1]
    set v1 [lindex $values $i]
    set v2 [lindex $values $i+1]
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# Times at which a column crosses a level in the given direction (rise or
# fall), interpolated, from t1 to t2.
proc waveform::crossings {waveform name level direction {t1 -Inf} {t2 Inf}} {
    set times [dict get $waveform time]
    set values [dict get $waveform $name]
    set found {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t >= $t1} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
                if {$crossing >= $t1 && $crossing <= $t2} {
                    lappend found $crossing
                }
            }
        }
        if {$t > $t2} {
            break
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}
