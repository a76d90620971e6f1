source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

# CNY as make draws it, flattened as sign-off does and extracted with its
# wiring capacitors in a scratch folder.
set dir [helpers::workdir cny]
set mag [file normalize [file join [file dirname [info script]] .. build mag]]

proc flat_cny {dir mag} {
    set here [pwd]
    cd $dir
    try {
        addpath $mag
        load cny -silent
        flatten cny_flat
        load cny_flat -silent
        save cny_flat
    } finally {
        cd $here
    }
}

# Capacitance between two nodes of Magic's netlist, in fF.
proc coupling {netlist first second} {
    set scale {"" 1e15 a 1e-3 f 1 p 1e3}
    set total 0.0
    foreach line [split $netlist \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afp]?)(\s|$)} $line -> a b value unit]} continue
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value * [dict get $scale $unit]}]
        }
    }
    return $total
}

flat_cny $dir $mag
set netlist [helpers::extracted_netlist cny_flat $dir 1]

test cny-drc {CNY is clean in Magic's full DRC} -body {
    set here [pwd]
    cd $dir
    try {
        helpers::drc_count cny
    } finally {
        cd $here
    }
} -result 0

test cny-ports {the extracted CNY's ports in the schematic's order} -body {
    helpers::subckt_ports $netlist cny_flat
} -result {VR VG VM R_B G_EN SY_EN A_EN VREF VDDA VSS}

test cny-units {50 units on each node over VSS, and the ring's dummies shorted to VSS} -body {
    helpers::mim_counts $netlist
} -result {{VG VSS} 50 {VR VSS} 50 {VSS VSS} 62}

test cny-coupling {VR and VG couple by less than 0.15 fF, half of the row's limit} -body {
    set c [coupling $netlist VR VG]
    expr {$c > 0.0 && $c < 0.15}
} -result 1

# With R_B's stub bare beside VR's line (0.078 fF) the C_R level read 0.152
# LSB at ff_hot_low against its row of 0.15, and 0.110 with the stub
# shielded.
test cny-r-b-coupling {R_B reaches VR by less than 0.03 fF of wiring} -body {
    set c [coupling $netlist R_B VR]
    expr {$c > 0.0 && $c < 0.03}
} -result 1

test cny-switch {S_Y is one nfet of 3 um between VR and VG} -body {
    set found {}
    foreach line [helpers::device_lines $netlist] {
        if {[regexp {^X\S+ (VR|VG) SY_EN (VR|VG) VSS sky130_fd_pr__nfet_01v8 .* w=(\S+) l=0.15} $line -> d s w]} {
            lappend found [lsort [list $d $s]] $w
        }
    }
    set found
} -result {{VG VR} 3}

# Sign-off's LVS drops shorted dummies, so it does not count the p+ devices
# on VM. The layout must hold as many as the schematic.
test cny-linear {as many MPM of 5 um on VM in the VREF well as the schematic} -body {
    set channel [open [file join [file dirname [info script]] .. build xschem cny.spice]]
    set schematic [read $channel]
    close $channel
    set drawn [llength [lsearch -all -regexp [helpers::device_lines $netlist] \
        {^X\S+ VM VDDA VM VREF sky130_fd_pr__pfet_01v8 .* w=5 l=0.15}]]
    set wanted [regexp -all -line {^XMPM\d+ VM VDDA VM VREF sky130_fd_pr__pfet_01v8 L=0.15 W=5 } $schematic]
    list [expr {$wanted > 0}] [expr {$drawn - $wanted}]
} -result {1 0}

cleanupTests
