package provide sarmodel::input 1.0

namespace eval input {}

# One record a line, fields split on white space, '#' starts a comment

proc input::records {path what} {
    if {![file exists $path]} {
        error "$what: no file $path"
    }
    if {[catch {open $path} channel]} {
        error "$what: cannot read $path ($channel)"
    }
    set text [read $channel]
    close $channel
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        lappend records [list $number {*}[regexp -all -inline {\S+} $line]]
    }
    if {![llength $records]} {
        error "$what: $path holds no record"
    }
    return $records
}

# Decimal numbers only: Tcl would also read 0x10, 0o17, Inf and NaN
proc input::number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$where: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc input::whole {value where} {
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        error "$where: '$value' is not a whole number"
    }
    return [scan $value %lld]
}
