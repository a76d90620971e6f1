package require tcltest

namespace eval model_helpers {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable work [file join $root build test model]
}

source [file join $model_helpers::root model energy.tcl]
source [file join $model_helpers::root model linearity.tcl]
source [file join $model_helpers::root model spectrum.tcl]

proc model_helpers::write {name text} {
    variable work
    file mkdir $work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs one of the model's scripts as a command and returns its exit status
# and everything it printed.
proc model_helpers::run {script args} {
    variable root
    set command [list [info nameofexecutable] [file join $root model $script] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# Values printed under a figure's name, in the order printed
proc model_helpers::figure {output name} {
    lmap {line value} [regexp -all -inline -line "^$name = (\\S+)$" $output] {set value}
}

proc model_helpers::near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}
