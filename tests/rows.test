source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir rows]

# ARGUMENTS
test row-unknown-type {a device type other than n or p is refused} -body {
    matched::device_row -dir $dir -type x -devices {{1 0.15 G A B}} -above {{A B}} -below G
} -returnCodes error -match glob -result {*-type must be n (nfet) or p (pfet)*}

test row-no-devices {a row without devices is refused} -body {
    matched::device_row -dir $dir -devices {} -above A -below G
} -returnCodes error -match glob -result {*-devices is empty*}

test row-gaps-only {a row of gaps alone is refused} -body {
    matched::device_row -dir $dir -devices {{gap 1}} -above A -below G
} -returnCodes error -match glob -result {*-devices holds gaps only*}

test row-device-garbled {a device of four words is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A}} -above A -below G
} -returnCodes error -match glob -result {*a device is {W L GATE LEFT RIGHT}, got {1 0.15 G A}*}

test row-device-narrow {a finger just under the kit's 0.42 um is refused} -body {
    matched::device_row -dir $dir -devices {{0.415 0.15 G A B}} -above {{A B}} -below G
} -returnCodes error -match glob -result {*a device's width must be at least 0.42 um*}

test row-device-short {an nfet gate just under 0.15 um is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.145 G A B}} -above {{A B}} -below G
} -returnCodes error -match glob -result {*a device's length must be at least 0.15 um*}

test row-device-off-grid {a finger of 1.005 um is refused} -body {
    matched::device_row -dir $dir -devices {{1.005 0.15 G A B}} -above {{A B}} -below G
} -returnCodes error -match glob -result {*must be multiples of 0.01 um*}

test row-device-net-garbled {a net that is no plain name is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A 2B}} -above {A 2B} -below G
} -returnCodes error -match glob -result {*a device's net must be a plain net name, got '2B'*}

test row-gap-garbled {a gap that is no length is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B} {gap wide}} -above {{A B}} -below G
} -returnCodes error -match glob -result {*a gap must be a length in um, got 'wide'*}

test row-level-three {a level of three nets is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {{A B C}} -below G
} -returnCodes error -match glob -result {*a level of -above is NET, {NET narrow} or {LEFT RIGHT}, got {A B C}*}

test row-level-narrow-pair {narrow on a pair of nets is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {{A narrow B}} -below G
} -returnCodes error -match glob -result {*a level of -above is NET, {NET narrow} or {LEFT RIGHT}, got {A narrow B}*}

test row-level-twice {a net on two levels of one side is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {A B A} -below G
} -returnCodes error -match glob -result {*-above gives net A two levels*}

test row-terminal-without-track {a terminal whose net has no track on its side is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above A -below G
} -returnCodes error -match glob -result {*net B has no track above the row*}

test row-track-without-terminal {a track whose net has no terminal on its side is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {A B} -below {G A}
} -returnCodes error -match glob -result {*net A has a track below the row but no terminal there*}

test row-pair-crossing {a mirrored pair whose terminals cross the middle is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B} {1 0.15 G A B}} -above {{B A}} -below G
} -returnCodes error -match glob -result {*the terminals of B and A above the row cross the middle*}

test row-rail-garbled {a rail that is no plain name is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {{A B}} -below G -rail {V DD}
} -returnCodes error -match glob -result {*-rail must be a plain net name, got 'V DD'*}

test row-join-word {a join that is not 0 or 1 is refused} -body {
    matched::device_row -dir $dir -devices {{1 0.15 G A B}} -above {{A B}} -below G -join yes
} -returnCodes error -match glob -result {*-join must be 0 or 1*}

# EXTRACTION
# Two inverters sharing VDD, with their outputs mirrored about the middle:
# OUTA takes the left half of its level and OUTB the right half.
test row-inverters {two pfet fingers of mixed sizes extract with their nets and the ring on VDD} -body {
    matched::device_row -dir $dir -name row_inverters -type p \
        -devices {{1 0.15 INA VDD OUTA} {gap 0.6} {2 0.3 INB OUTB VDD}} -above {VDD {OUTA OUTB}} -below {INA INB}
    set netlist [helpers::extracted_netlist row_inverters $dir]
    set found {}
    foreach line [helpers::device_lines $netlist] {
        lassign $line - first gate second body model
        regexp {w=(\S+) l=(\S+)} $line -> w l
        lappend found [list $gate [lsort [list $first $second]] $body $w $l]
    }
    list [helpers::subckt_ports $netlist row_inverters] [lsort $found]
} -result {{VDD OUTA OUTB INA INB} {{INA {OUTA VDD} VDD 1 0.15} {INB {OUTB VDD} VDD 2 0.3}}}

# With -join 1 the drain of one device and the gate of the next are one net.
test row-join {a net with tracks above and below is joined into one} -body {
    matched::device_row -dir $dir -name row_joined -type n \
        -devices {{1 0.15 IN VSS MID} {1 0.15 MID VSS OUT}} -above {VSS MID OUT} -below {IN MID}
    set netlist [helpers::extracted_netlist row_joined $dir]
    list [helpers::subckt_ports $netlist row_joined] [llength [helpers::device_lines $netlist]]
} -result {{VSS MID OUT IN} 2}

# DRC OF VARIANTS
set index 0
foreach arguments {
    {matched::device_row -type n -devices {{0.5 0.15 G A VSS} {1 0.15 H VSS B}} -above {VSS {A B}} -below {G H}}
    {matched::device_row -type p -rail VDDA -devices {{5 6 G VDDA VDDA} {1 0.15 H X VDDA}} -above {VDDA X} -below {G H}}
    {matched::device_row -type p -devices {{1 0.15 L P VDD} {gap 0.6} {1 0.15 P VDD L}} -above {VDD {P L}} -below {{L narrow} {P narrow}}}
    {matched::device_row -type n -devices {{1 0.15 A VSS A} {3 0.5 B A VSS}} -above {VSS A} -below {A B}}
} {
    set name row_variant_[incr index]
    test drc-$name "full DRC is clean: $arguments" -body {
        {*}$arguments -dir $dir -name $name
        helpers::drc_count $name
    } -result 0
}

cleanupTests
