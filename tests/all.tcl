package require tcltest

# Magic keeps Tcl's clock as orig_clock, and tcltest times its run with it.
if {[info commands clock] eq "" && [info commands orig_clock] ne ""} {
    interp alias {} clock {} orig_clock
}

# The layout suite runs inside Magic, the model and bench suites in tclsh.
set suite layout
if {[info exists ::env(TEST_SUITE)]} {
    set suite $::env(TEST_SUITE)
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
switch -- $suite {
    layout {set testdir $here}
    model {set testdir [file join $here model]}
    bench {set testdir [file join $here bench]}
    default {
        puts stderr "tests: unknown suite '$suite' (layout, model or bench)"
        exit 1
    }
}
set log [file join $root build test $suite.out]
set result_path [file join $root build test $suite.result]
file mkdir [file dirname $log]
file delete $log $result_path

tcltest::configure -testdir $testdir -file *.test -singleproc 1 -outfile $log -verbose {body error}
tcltest::runAllTests

set channel [open $log]
set text [read $channel]
close $channel
puts -nonewline $text

if {![regexp -line {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts stderr "tests: no summary line in $log"
    exit 1
}
set names [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]]
if {[llength $names] != $failed} {
    puts stderr "tests: $failed failed by the summary but [llength $names] failure lines were read"
    exit 1
}
if {[regexp -line {^Test file error: .*$} $text error_line]} {
    puts stderr "tests: a test file stopped early ($error_line)"
    exit 1
}

# Cases that fail and stay in are rows 'tests:SUITE:NAME' of the pending list.
set misses {}
set malformed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {![string match tests:* $line]} {
            continue
        }
        if {![regexp {^tests:(layout|model|bench):(\S+)\s+\S} $line -> row_suite name]} {
            lappend malformed [lindex [split $line] 0]
        } elseif {$row_suite eq $suite} {
            lappend misses $name
        }
    }
    close $channel
}

set report [list "$suite tests: $passed passed, $failed failed"]
set status 0
foreach row $malformed {
    lappend report "tests: pending row $row is not tests:SUITE:NAME (layout, model or bench) with a reason"
    set status 1
}
foreach name $names {
    if {$name in $misses} {
        lappend report "listed miss: $name"
    } else {
        lappend report "tests: $name failed and is not on the pending list"
        set status 1
    }
}
foreach name $misses {
    if {$name ni $names} {
        lappend report "tests: $name is on the pending list but did not fail"
        set status 1
    }
}
if {$total == 0 || $skipped > 0} {
    lappend report "tests: $total tests ran and $skipped were skipped"
    set status 1
}

set channel [open $result_path w]
if {$status} {
    puts $channel [string trimright $text]
}
puts $channel [join $report \n]
close $channel
exit $status
