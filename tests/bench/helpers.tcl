package require tcltest

namespace eval bench_helpers {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable work [file join $root build test bench]
}

source [file join $bench_helpers::root benches handcheck.tcl]

proc bench_helpers::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc bench_helpers::workdir {name} {
    variable work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc bench_helpers::write {name text} {
    set path [file join [workdir $name] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench_helpers::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a deck on a netlist once and returns its figures.
proc bench_helpers::run {deck netlist name} {
    variable runs
    set key [list $deck $netlist]
    if {![info exists runs] || ![dict exists $runs $key]} {
        set output [handcheck::run_deck [path {*}$deck] [path {*}$netlist] [workdir $name]]
        dict set runs $key [handcheck::figures $output]
    }
    return [dict get $runs $key]
}
