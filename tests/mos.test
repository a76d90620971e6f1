source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir mos]

# PLACEMENT PATTERNS
test abba-units-4 {four fingers a device make one ABBA block of two-finger units} -body {
    matched::abba_units test 4 ABBA
} -result {A B B A}

test abba-units-8-swapped {eight fingers in the other order repeat BAAB} -body {
    matched::abba_units test 8 BAAB
} -result {B A A B B A A B}

test mirror-units-1-to-1 {a 1:1 mirror of four fingers puts the reference at the ends} -body {
    matched::mirror_units 2 2
} -result {R O O R}

test mirror-units-1-to-3 {a 1:3 mirror spreads the reference units over each half} -body {
    matched::mirror_units 2 6
} -result {O R O O O O R O}

# MIRROR-SYMMETRY HELPER
test asymmetric-none {a row and its mirror image leave nothing} -body {
    helpers::asymmetric {{0 0 1 1} {3 0 4 1} {1.5 0 2.5 2}}
} -result {}

test asymmetric-one-step {a rectangle one grid step off its mirror place is found} -body {
    helpers::asymmetric {{0 0 1 1} {3.005 0 4 1} {1.5 0 2.5 2}}
} -result {{0.000 0.000 1.000 1.000} {3.005 0.000 4.000 1.000}}

test asymmetric-one-step-other-order {the same set in the other order gives the same answer} -body {
    helpers::asymmetric {{1.5 0 2.5 2} {3.005 0 4 1} {0 0 1 1}}
} -result {{0.000 0.000 1.000 1.000} {3.005 0.000 4.000 1.000}}

test asymmetric-empty {no rectangles fail} -body {
    helpers::asymmetric {}
} -returnCodes error -result {no rectangles to compare}

test asymmetric-garbled {a rectangle that is no four numbers fails} -body {
    helpers::asymmetric {{0 0 one 1}}
} -returnCodes error -match glob -result {rectangle must hold four numbers*}

# EXTRACTED DEVICES HELPER
# The second device line of this case stops after its first terminal.
test ext-devices-garbled {a device line cut short fails} -body {
    helpers::ext_devices [file join [file dirname [info script]] cases garbled_device.ext]
} -returnCodes error -match glob -result {unparsed device line in *garbled_device.ext: device msubckt * 1135 *}

test ext-devices-missing {a missing .ext file fails} -body {
    helpers::ext_devices [file join $dir no_such_cell.ext]
} -returnCodes error -match glob -result {couldn't open*no_such_cell.ext*}

# MATCHED PAIR
set layers {
    n {ndiff ndiffc nmos poly polycont}
    p {pdiff pdiffc pmos poly polycont}
}
foreach type {n p} {
    foreach order {ABBA BAAB} {
        set name pair_${type}_$order
        set result [matched::device_pair -dir $dir -name $name -type $type -order $order]
        set path [dict get $result file]

        test pair-$type-$order-symmetric "the $type pair $order is mirror-symmetric in diffusion and poly" -body {
            set rects [helpers::mag_rects $path [dict get $layers $type]]
            list [llength $rects] [helpers::asymmetric $rects]
        } -match glob -result {[1-9]* {}}

        helpers::extracted_netlist $name $dir
        set devices [helpers::ext_devices [file join $dir $name.ext]]
        test pair-$type-$order-centroid "in the $type pair $order both devices have four fingers about one centre" -body {
            set centroids [helpers::gate_centroids $devices]
            list [lindex [dict get $centroids GA] 0] [lindex [dict get $centroids GB] 0] \
                [expr {[lindex [dict get $centroids GA] 1] == [lindex [dict get $centroids GB] 1]}]
        } -result {4 4 1}
    }
}

test pair-order-swaps-drains {BAAB puts B's fingers where ABBA has A's} -body {
    set abba [matched::device_pair -dir $dir -name pair_abba_nets -order ABBA]
    set baab [matched::device_pair -dir $dir -name pair_baab_nets -order BAAB]
    list [dict get $abba columns] [dict get $baab columns]
} -result {{S S DA S DB S DB S DA S S} {S S DB S DA S DA S DB S S}}

test pair-ports {the pair's ports in the extracted subcircuit} -body {
    helpers::subckt_ports [helpers::extracted_netlist pair_n_ABBA $dir] pair_n_ABBA
} -result {DA DB GA GB S VSS}

test pair-dummies-shorted {each end dummy has its gate and both columns on S} -body {
    set netlist [helpers::extracted_netlist pair_p_ABBA $dir]
    llength [lsearch -all -regexp [split $netlist \n] {^X\S+ S S S VDD sky130_fd_pr__pfet_01v8 }]
} -result 2

test pair-without-ring {without its ring the pair has no body port} -body {
    matched::device_pair -dir $dir -name pair_no_ring -guard 0
    helpers::subckt_ports [helpers::extracted_netlist pair_no_ring $dir] pair_no_ring
} -result {DA DB GA GB S}

test pair-body-port {a pMOS pair with -body has its nwell and ring on a port of that name} -body {
    matched::device_pair -dir $dir -name pair_body -type p -body CS
    set netlist [helpers::extracted_netlist pair_body $dir]
    list [helpers::subckt_ports $netlist pair_body] \
        [lsort -unique [lmap line [helpers::device_lines $netlist] {lindex $line 4}]]
} -result {{DA DB GA GB S CS} CS}

test pair-lvt-devices {the lvt flavour draws every finger, dummies too, as nfet_01v8_lvt} -body {
    matched::device_pair -dir $dir -name pair_lvt -type n -flavour lvt -length 0.26
    set netlist [helpers::extracted_netlist pair_lvt $dir]
    set models [lmap line [helpers::device_lines $netlist] {lindex $line 5}]
    list [llength $models] [lsort -unique $models]
} -result {10 sky130_fd_pr__nfet_01v8_lvt}

# CURRENT MIRROR
foreach ratio {1 3} {
    set name mirror_$ratio
    matched::current_mirror -dir $dir -name $name -ratio $ratio
    set netlist [helpers::extracted_netlist $name $dir]
    set devices [helpers::ext_devices [file join $dir $name.ext]]

    test mirror-$ratio-fingers "the 1:$ratio mirror has 4 reference and [expr {4 * $ratio}] output fingers about one centre" -body {
        set reference {}
        set output {}
        foreach device $devices {
            lassign $device - x - gate first second
            if {$gate ne "IREF"} continue
            if {"IREF" in [list $first $second]} {lappend reference $x} else {lappend output $x}
        }
        set mean_r [expr {[tcl::mathop::+ {*}$reference] / [llength $reference]}]
        set mean_o [expr {[tcl::mathop::+ {*}$output] / [llength $output]}]
        list [llength $reference] [llength $output] [expr {abs($mean_r - $mean_o) < 0.001}]
    } -result [list 4 [expr {4 * $ratio}] 1]

    test mirror-$ratio-ports "the 1:$ratio mirror's ports" -body {
        helpers::subckt_ports $netlist $name
    } -result {IREF IOUT VSS}
}

test mirror-pfet-ports {the pfet mirror sits in an n+ ring on VDD} -body {
    matched::current_mirror -dir $dir -name mirror_p -type p
    set netlist [helpers::extracted_netlist mirror_p $dir]
    list [helpers::subckt_ports $netlist mirror_p] \
        [lsort -unique [lmap line [helpers::device_lines $netlist] {list [lindex $line 4] [lindex $line 5]}]]
} -result {{IREF IOUT VDD} {{VDD sky130_fd_pr__pfet_01v8}}}

# With -output_source the outputs take their sources from a port of their
# own, and the row is cut at every change between reference and output.
test mirror-output-source {a 1:2 pfet mirror with its outputs' sources on X} -body {
    set result [matched::current_mirror -dir $dir -name mirror_split -type p -ratio 2 -output_source X]
    set netlist [helpers::extracted_netlist mirror_split $dir]
    set found {}
    foreach line [helpers::device_lines $netlist] {
        lassign $line - first gate second
        set terminals [lsort [list $first $second]]
        if {$gate eq "IREF"} {
            dict incr found $terminals
        }
    }
    list [helpers::subckt_ports $netlist mirror_split] [dict get $result units] [dict get $result breaks] \
        [lsort -stride 2 $found]
} -result {{IREF IOUT X VDD} {O R O O R O} {3 5 9 11} {{IOUT X} 8 {IREF VDD} 4}}

test mirror-output-source-centroid {the split mirror keeps reference and output about one centre} -body {
    set devices [helpers::ext_devices [file join $dir mirror_split.ext]]
    set reference {}
    set output {}
    foreach device $devices {
        lassign $device - x - gate first second
        if {$gate ne "IREF"} continue
        if {"IREF" in [list $first $second]} {lappend reference $x} else {lappend output $x}
    }
    expr {abs([tcl::mathop::+ {*}$reference] / [llength $reference] - [tcl::mathop::+ {*}$output] / [llength $output]) < 0.001}
} -result 1

# TRANSMISSION GATE
foreach flavour {lvt regular} models {{sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
    set name tg_$flavour
    matched::transmission_gate -dir $dir -name $name -flavour $flavour
    set netlist [helpers::extracted_netlist $name $dir]

    test tg-$flavour-devices "the $flavour gate has four nfet fingers on EN and four pfet fingers on ENB between A and B" -body {
        set found {}
        foreach line [helpers::device_lines $netlist] {
            lassign $line - first gate second body model
            lappend found [list $model $gate $body [lsort [list $first $second]]]
        }
        lsort [lsort -unique $found]
    } -result [lsort [list [list [lindex $models 0] EN VSS {A B}] [list [lindex $models 1] ENB VDD {A B}]]]

    test tg-$flavour-count "the $flavour gate has eight fingers" -body {
        llength [helpers::device_lines $netlist]
    } -result 8

    test tg-$flavour-ports "the $flavour gate's ports" -body {
        helpers::subckt_ports $netlist $name
    } -result {A B EN ENB VDD VSS}
}

# DRC OF VARIANTS
# Sizes and counts beside the sign-off instances, each drawn and checked with
# Magic's full rules.
set index 0
foreach arguments {
    {matched::device_pair -type n -width 0.42 -length 0.26 -fingers 8}
    {matched::device_pair -type p -width 0.42 -length 0.26 -order BAAB}
    {matched::device_pair -type p -width 3.0 -length 2.0 -fingers 12}
    {matched::current_mirror -ratio 3}
    {matched::current_mirror -width 0.42 -length 0.26 -fingers 8 -ratio 2}
    {matched::transmission_gate -flavour regular -width 0.42 -length 0.26 -fingers 2}
    {matched::transmission_gate -flavour lvt -width 5.0 -length 0.35 -fingers 2}
    {matched::transmission_gate -flavour regular -width 1.0 -length 0.5 -fingers 8}
    {matched::device_pair -type p -width 2.5 -length 0.26 -fingers 4 -body CS}
    {matched::device_pair -type p -width 0.42 -length 0.5 -fingers 8 -order BAAB -body WELL}
    {matched::device_pair -type n -flavour lvt -width 1.0 -length 0.26 -fingers 4}
    {matched::device_pair -type p -flavour lvt -width 1.5 -length 0.35 -fingers 4}
    {matched::current_mirror -type p -width 1.0 -length 1.0 -fingers 4 -ratio 2 -output_source X}
    {matched::current_mirror -type p -width 0.42 -length 0.5 -fingers 8 -ratio 1}
    {matched::current_mirror -type n -width 1.0 -length 1.0 -fingers 4 -ratio 3 -output_source SO}
} {
    set name variant_[incr index]
    test drc-$name "full DRC is clean: $arguments" -body {
        {*}$arguments -dir $dir -name $name
        helpers::drc_count $name
    } -result 0
}

# Without its ring a pair has no tap, which Magic's tap rules catch.
foreach type {n p} rules {{LU.2} {LU.3 nwell.4}} {
    test drc-pair-$type-without-ring "the $type pair without its ring breaks [join $rules { and }]" -body {
        matched::device_pair -dir $dir -name pair_${type}_bare -type $type -guard 0
        helpers::drc_rules pair_${type}_bare
    } -result $rules
}

cleanupTests
