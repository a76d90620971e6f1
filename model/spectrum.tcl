package provide sarmodel::spectrum 1.0
package require math::fourier
source [file join [file dirname [info script]] input.tcl]

namespace eval spectrum {}

proc spectrum::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# One-sided power of bins 0 ... N/2, with no window: a coherent record puts
# the fundamental in exactly one bin.
proc spectrum::powers {samples} {
    set count [llength $samples]
    set powers {}
    set k 0
    foreach bin [lrange [math::fourier::dft $samples] 0 [expr {$count / 2}]] {
        lassign $bin re im
        set power [expr {($re * $re + $im * $im) / double($count) / $count}]
        if {$k > 0 && 2 * $k < $count} {
            set power [expr {2 * $power}]
        }
        lappend powers $power
        incr k
    }
    return $powers
}

proc spectrum::analyse {samples cycles} {
    set count [llength $samples]
    if {$count < 8} {
        error "spectrum: $count samples are too few for a spectrum"
    }
    if {![string is entier -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "spectrum: $cycles cycles must be a whole number from 1 to below half of the $count samples"
    }
    set common [gcd $count $cycles]
    if {$common != 1} {
        error "spectrum: the capture is not coherent, $count samples and $cycles cycles share the factor $common"
    }

    set powers [powers $samples]
    set signal [lindex $powers $cycles]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    set k 0
    foreach power $powers {
        if {$k != 0 && $k != $cycles} {
            set rest [expr {$rest + $power}]
            if {$power > $spur} {
                set spur $power
                set spur_bin $k
            }
        }
        incr k
    }
    if {$signal <= 0} {
        error "spectrum: the fundamental's bin $cycles holds no power"
    }
    if {$rest <= 0} {
        error "spectrum: no bin besides DC and the fundamental holds power, so SINAD is unbounded"
    }
    set sinad [expr {10 * log10($signal / $rest)}]
    set sfdr [expr {10 * log10($signal / $spur)}]
    return [dict create fundamental_bin $cycles spur_bin $spur_bin \
        sinad_db $sinad sfdr_db $sfdr enob [expr {($sinad - 1.76) / 6.02}]]
}

# CHUNKS
# A capture simulated in pieces comes as one file a piece. Each begins with
# its warm-up conversion, 'warmup INDEX CODE', whose index is one before the
# piece's first sample, and goes on with 'sample INDEX CODE' in time order.
# Indices count the samples of the whole capture from 0.
proc spectrum::read_chunk {path bits} {
    set top [expr {(1 << $bits) - 1}]
    set samples {}
    set warmup ""
    foreach record [input::records $path spectrum] {
        set fields [lassign $record line kind]
        set where "spectrum: $path line $line"
        if {$kind ni {warmup sample} || [llength $fields] != 2} {
            error "$where: expected 'warmup INDEX CODE' or 'sample INDEX CODE'"
        }
        lassign $fields index code
        set index [input::whole $index $where]
        set code [input::whole $code $where]
        if {$code < 0 || $code > $top} {
            error "$where: code $code is outside 0 to $top"
        }
        if {$kind eq "warmup"} {
            if {$warmup ne "" || [llength $samples]} {
                error "$where: the warm-up conversion must come once, before the samples"
            }
            set warmup $index
            continue
        }
        if {$warmup eq ""} {
            error "$where: the chunk has no warm-up conversion before its first sample"
        }
        set expected [expr {[llength $samples] ? [lindex $samples end 0] + 1 : $warmup + 1}]
        if {$index != $expected} {
            error "$where: sample $index where sample $expected was due"
        }
        lappend samples [list $index $code]
    }
    if {![llength $samples]} {
        error "spectrum: $path holds no sample after its warm-up conversion"
    }
    return $samples
}

proc spectrum::join_chunks {chunks} {
    set ordered [lsort -integer -index {0 0} $chunks]
    set codes {}
    set next 0
    foreach chunk $ordered {
        set first [lindex $chunk 0 0]
        set last [lindex $chunk end 0]
        if {$first > $next} {
            error "spectrum: samples $next to [expr {$first - 1}] are missing from the capture"
        }
        if {$first < $next} {
            error "spectrum: samples $first to [expr {min($last, $next - 1)}] come in two chunks"
        }
        foreach sample $chunk {
            lappend codes [lindex $sample 1]
        }
        set next [expr {$last + 1}]
    }
    return $codes
}

proc spectrum::main {arguments} {
    set bits 10
    set cycles ""
    set count ""
    set paths {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -bits - -cycles - -samples {
                if {![llength $arguments]} {
                    error "spectrum: $option has no value"
                }
                set arguments [lassign $arguments value]
                set [string range $option 1 end] [input::whole $value "spectrum: $option"]
                if {$option eq "-samples"} {
                    set count $samples
                }
            }
            default {
                lappend paths $option
            }
        }
    }
    if {$cycles eq "" || $count eq "" || ![llength $paths]} {
        error "usage: spectrum.tcl -samples N -cycles M ?-bits B? CHUNK ..."
    }
    set codes [join_chunks [lmap path $paths {read_chunk $path $bits}]]
    if {[llength $codes] != $count} {
        error "spectrum: the chunks hold [llength $codes] samples, $count expected"
    }
    puts [report [analyse $codes $cycles] $count]
}

# Six decimals, so that a figure past a limit never prints on it
proc spectrum::report {figures count} {
    set lines [list [format "spectrum: %d samples, fundamental in bin %d, largest spur in bin %d" \
        $count [dict get $figures fundamental_bin] [dict get $figures spur_bin]]]
    foreach name {sinad_db sfdr_db enob} {
        lappend lines [format "%s = %.6f" $name [dict get $figures $name]]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
