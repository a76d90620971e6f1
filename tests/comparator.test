source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

# The comparator as make draws it, flattened into a scratch folder.
set dir [helpers::workdir comparator]
set mag [file normalize [file join [file dirname [info script]] .. build mag]]

proc flat_comparator {dir mag} {
    set here [pwd]
    cd $dir
    try {
        addpath $mag
        load comparator -silent
        flatten -nolabels comparator_flat
        load comparator_flat -silent
        save comparator_flat
    } finally {
        cd $here
    }
    return [file join $dir comparator_flat.mag]
}

test comparator-symmetric {diffusion, poly, contacts and taps of the comparator mirror about the input pair's axis} -body {
    set rects [helpers::mag_rects [flat_comparator $dir $mag] \
        {ndiff pdiff nmos pmos nmoslvt poly polycont ndiffc pdiffc psubdiff nsubdiff psubdiffcont nsubdiffcont}]
    list [expr {[llength $rects] > 500}] [helpers::asymmetric $rects]
} -result {1 {}}

test comparator-axis {the input pair's axis is the comparator's x = 0} -body {
    set rects [helpers::mag_rects [file join $dir comparator_flat.mag] {pmos}]
    set xs {}
    foreach rect $rects {
        lassign $rect x1 - x2 -
        lappend xs $x1 $x2
    }
    expr {abs([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) < 0.001}
} -result 1

test comparator-ports {the extracted comparator's ports in the schematic's order} -body {
    set here [pwd]
    cd $dir
    try {
        load comparator -silent
        extract path $dir
        extract all
        ext2spice lvs
        ext2spice
    } finally {
        extract path ""
        cd $here
    }
    set channel [open [file join $dir comparator.spice]]
    set netlist [read $channel]
    close $channel
    helpers::subckt_ports $netlist comparator
} -result {INP INN CLK OUTP OUTN IBIAS VDDA VSS}

cleanupTests
