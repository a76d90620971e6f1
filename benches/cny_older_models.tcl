set root [file normalize [file join [file dirname [info script]] ..]]

# Sample N runs with ngspice's seed N, as signoff runs its own samples, but
# on libs.tech/ngspice section tt_mm instead of the combined set.
set options [dict create -samples 20 -jobs 8 -dir [file join $root build cny_older_models]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "cny_older_models: unknown option '$name' (-samples, -jobs, -dir)"
        exit 1
    }
    dict set options $name $value
}
foreach name {-samples -jobs} {
    if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
        puts stderr "cny_older_models: $name must be a whole number of at least 1"
        exit 1
    }
}

set library [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
set cells [lmap cell {cny comparator} {file join $root build extracted $cell.spice}]
set deck [file join $root benches cny.sp]
foreach path [list $library $deck {*}$cells] {
    if {![file readable $path]} {
        puts stderr "cny_older_models: cannot read $path"
        exit 1
    }
}
set channel [open $deck]
set lines [split [read $channel] \n]
close $channel

# RUNS
proc start {sample} {
    global options library cells lines
    set dir [file join [dict get $options -dir] sample_$sample]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".lib $library tt_mm"
    puts $channel ".option seed=$sample"
    foreach cell $cells {
        puts $channel ".include $cell"
    }
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return [open [list | sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"] r]
}

proc finish {sample pipe} {
    global options root cells
    set dir [file join [dict get $options -dir] sample_$sample]
    if {[catch {close $pipe} message]} {
        error "sample $sample: ngspice failed, see $dir/run.log"
    }
    set output [exec tclsh [file join $root benches cny.tcl] -waveform [file join $dir cny.txt] -netlist [lindex $cells 0]]
    if {![regexp -line {^halving_block_lsb = (\S+)$} $output -> halving]} {
        error "sample $sample: no halving_block_lsb in the figures"
    }
    return $halving
}

set samples [dict get $options -samples]
set results {}
for {set first 1} {$first <= $samples} {incr first [dict get $options -jobs]} {
    set running {}
    for {set sample $first} {$sample <= $samples && $sample < $first + [dict get $options -jobs]} {incr sample} {
        lappend running $sample [start $sample]
    }
    foreach {sample pipe} $running {
        if {[catch {finish $sample $pipe} halving]} {
            puts stderr "cny_older_models: $halving"
            exit 1
        }
        lappend results $halving
        puts [format "sample %2d  halving_block_lsb = %.4f" $sample $halving]
    }
}
puts [format "largest halving_block_lsb = %.4f over %d samples" [tcl::mathfunc::max {*}$results] $samples]
