source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir arguments]

# UNIT CAPACITOR
test unit_cap-unknown-option {an unknown option is refused} -body {
    matched::unit_cap -dir $dir -size 3
} -returnCodes error -match glob -result {*unknown option -size*}

test unit_cap-odd-words {options come in pairs} -body {
    matched::unit_cap -dir $dir -width
} -returnCodes error -match glob -result {*options come in pairs*}

test unit_cap-zero-width {a zero width is refused} -body {
    matched::unit_cap -dir $dir -width 0
} -returnCodes error -match glob -result {*-width must be greater than zero*}

test unit_cap-negative-length {a negative length is refused} -body {
    matched::unit_cap -dir $dir -length -3
} -returnCodes error -match glob -result {*-length must be greater than zero*}

test unit_cap-garbled-width {a width that is no number is refused} -body {
    matched::unit_cap -dir $dir -width 3um
} -returnCodes error -match glob -result {*-width must be a length in um*}

test unit_cap-below-kit-minimum {a side just under the kit's 2 um is refused} -body {
    matched::unit_cap -dir $dir -width 1.995
} -returnCodes error -match glob -result {*-width must be at least 2.0 um*}

test unit_cap-at-kit-minimum {a side of exactly 2 um is drawn} -body {
    dict get [matched::unit_cap -dir $dir -name unit_min -width 2.0 -length 2.0] cell
} -result unit_min

test unit_cap-above-kit-maximum {a side just over the kit's 30 um is refused} -body {
    matched::unit_cap -dir $dir -length 30.005
} -returnCodes error -match glob -result {*-length must be at most 30.0 um*}

test unit_cap-bad-name {a cell name with a path is refused} -body {
    matched::unit_cap -dir $dir -name ../unit
} -returnCodes error -match glob -result {*-name must be a plain cell name*}

# CAPACITOR ARRAY
test cap_array-unknown-option {an unknown option is refused} -body {
    matched::cap_array -dir $dir -map {AB BA} -ring 1
} -returnCodes error -match glob -result {*unknown option -ring*}

test cap_array-zero-width {a zero unit width is refused} -body {
    matched::cap_array -dir $dir -map {AB BA} -width 0
} -returnCodes error -match glob -result {*-width must be greater than zero*}

test cap_array-negative-length {a negative unit length is refused} -body {
    matched::cap_array -dir $dir -map {AB BA} -length -1
} -returnCodes error -match glob -result {*-length must be greater than zero*}

test cap_array-empty-map {an empty map is refused} -body {
    matched::cap_array -dir $dir -map {}
} -returnCodes error -match glob -result {*-map is empty*}

test cap_array-unequal-rows {rows of unequal length are refused} -body {
    matched::cap_array -dir $dir -map {ABBA BAA BAAB ABBA}
} -returnCodes error -match glob -result {*unequal length (row 2 has 3 units, row 1 has 4)*}

test cap_array-unknown-letter {a character that is no group letter is refused} -body {
    matched::cap_array -dir $dir -map {AB Ba}
} -returnCodes error -match glob -result {*row 2 holds 'a'*}

test cap_array-letter-not-in-groups {a letter missing from -groups is refused} -body {
    matched::cap_array -dir $dir -groups {A B} -map {ACA BAB ACA}
} -returnCodes error -match glob -result {*row 1 holds group C, which is not in -groups*}

test cap_array-group-without-units {a group of -groups with no unit is refused} -body {
    matched::cap_array -dir $dir -groups {A B C} -map {AB BA}
} -returnCodes error -match glob -result {*group C of -groups has no unit*}

test cap_array-group-twice {a group named twice in -groups is refused} -body {
    matched::cap_array -dir $dir -groups {A B A} -map {AB BA}
} -returnCodes error -match glob -result {*names a group twice*}

test cap_array-not-centroid {a map whose group is off the centre is refused} -body {
    matched::cap_array -dir $dir -map {AABB AABB}
} -returnCodes error -match glob -result {*group A is not common-centroid*}

test cap_array-one-unit-off {one unit moved off the centroid is refused} -body {
    matched::cap_array -dir $dir -map {ABAB BABA ABAB BAAB}
} -returnCodes error -match glob -result {*is not common-centroid*}

test cap_array-off-centroid-named {a group named in -off_centroid is drawn off the centre} -body {
    dict get [matched::cap_array -dir $dir -name off_centre -map {AABB AABB} -off_centroid {A B}] groups
} -result {A B}

test cap_array-off-centroid-partly {naming one group leaves the other checked} -body {
    matched::cap_array -dir $dir -map {AABB AABB} -off_centroid {A}
} -returnCodes error -match glob -result {*group B is not common-centroid*}

test cap_array-off-centroid-unknown {-off_centroid of a group that is not in the map is refused} -body {
    matched::cap_array -dir $dir -map {AB BA} -off_centroid {C}
} -returnCodes error -match glob -result {*-off_centroid names C*}

test cap_array-unknown-routing {a routing mode other than channel or under is refused} -body {
    matched::cap_array -dir $dir -map {AB BA} -routing diagonal
} -returnCodes error -match glob -result {*-routing must be channel or under, got 'diagonal'*}

# A 2 um unit holds five tracks under it, so a sixth group in one column is
# one too many.
test cap_array-under-too-many-tracks {a column with more groups than tracks fit under a unit is refused} -body {
    matched::cap_array -dir $dir -routing under -width 2.0 -length 2.0 \
        -map {A B C D E F} -off_centroid {A B C D E F}
} -returnCodes error -match glob -result {*column 1 of -map needs 6 bottom-plate tracks under its units, and a unit 2.0 um wide holds 5*}

test cap_array-under-tracks-at-limit {five groups in one column of 2 um units are drawn} -body {
    dict get [matched::cap_array -dir $dir -name under_five -routing under -width 2.0 -length 2.0 \
        -map {A B C D E} -off_centroid {A B C D E}] groups
} -result {A B C D E}

# PLATE ARRAY
test plate_array-mixed-row {a row that holds both groups is refused} -body {
    matched::plate_array -dir $dir -map {RRRR GGRG GGGG RRRR}
} -returnCodes error -result {matched::plate_array: -map row 2 mixes groups G and R, and every row must hold one group}

test plate_array-three-groups {a third group is refused} -body {
    matched::plate_array -dir $dir -map {RRRR GGGG BBBB GGGG RRRR}
} -returnCodes error -result {matched::plate_array: -map must hold exactly two groups, got 3 (B, G, R)}

test plate_array-core-dummy {a dummy row inside the core is refused} -body {
    matched::plate_array -dir $dir -map {RRRR GGGG .... GGGG RRRR}
} -returnCodes error -result {matched::plate_array: -map row 3 holds a dummy '.', and the core takes units of its two groups only}

# The array has no -off_centroid, so the message must not offer it.
test plate_array-not-centroid {a map whose groups lie on either side of the centre is refused} -body {
    matched::plate_array -dir $dir -map {RRRR RRRR GGGG GGGG}
} -returnCodes error -result {matched::plate_array: group G is not common-centroid (its centroid is at row 2.5, column 1.5, the map's centre at 1.5, 1.5)}

# BINARY MAP
test binary_map-unknown-option {an unknown option is refused} -body {
    matched::binary_map -bits 6 -size 8
} -returnCodes error -match glob -result {*unknown option -size*}

test binary_map-zero-bits {zero bits are refused} -body {
    matched::binary_map -bits 0
} -returnCodes error -match glob -result {*-bits must be from 1 to 25, got 0*}

test binary_map-too-many-bits {26 bits leave no letter for the termination} -body {
    matched::binary_map -bits 26
} -returnCodes error -match glob -result {*-bits must be from 1 to 25, got 26*}

test binary_map-garbled-bits {a bit count that is no whole number is refused} -body {
    matched::binary_map -bits 6.5
} -returnCodes error -match glob -result {*-bits must be a whole number, got '6.5'*}

test binary_map-odd-rows {an odd row count is refused} -body {
    matched::binary_map -bits 6 -rows 9 -columns 8
} -returnCodes error -match glob -result {*-rows and -columns must be even, got 9 x 8*}

test binary_map-does-not-fit {seven bits need 128 units, one more bit than an 8 x 8 core holds} -body {
    matched::binary_map -bits 7 -rows 8 -columns 8
} -returnCodes error -match glob -result {*7 bits need 128 units with the termination, and a core of 8 x 8 holds 64*}

test binary_map-just-fits {six bits fill an 8 x 8 core} -body {
    string first . [join [dict get [matched::binary_map -bits 6 -rows 8 -columns 8] map] ""]
} -result -1

# GUARD RING
test guard_ring-unknown-option {an unknown option is refused} -body {
    matched::guard_ring -dir $dir -well n
} -returnCodes error -match glob -result {*unknown option -well*}

test guard_ring-zero-width {a zero ring width is refused} -body {
    matched::guard_ring -dir $dir -width 0
} -returnCodes error -match glob -result {*-width must be greater than zero*}

test guard_ring-negative-width {a negative ring width is refused} -body {
    matched::guard_ring -dir $dir -width -0.6
} -returnCodes error -match glob -result {*-width must be greater than zero*}

test guard_ring-narrow-p {a p+ ring just under 0.41 um is refused} -body {
    matched::guard_ring -dir $dir -type p -width 0.405
} -returnCodes error -match glob -result {*-width must be at least 0.41 um*}

test guard_ring-narrow-n {an n+ ring just under 0.48 um is refused} -body {
    matched::guard_ring -dir $dir -type n -width 0.475
} -returnCodes error -match glob -result {*-width must be at least 0.48 um*}

test guard_ring-unknown-type {an unknown ring type is refused} -body {
    matched::guard_ring -dir $dir -type x
} -returnCodes error -match glob -result {*-type must be p*}

test guard_ring-box-narrower-than-ring {a box just narrower than the ring is refused} -body {
    matched::guard_ring -dir $dir -width 0.6 -box {0 0 0.595 10}
} -returnCodes error -match glob -result {*smaller than the ring width 0.6 um*}

test guard_ring-box-as-wide-as-ring {a box exactly as wide as the ring is drawn} -body {
    dict get [matched::guard_ring -dir $dir -name ring_small -width 0.6 -box {0 0 0.6 0.6}] cell
} -result ring_small

test guard_ring-box-shorter-than-ring {a box just lower than the ring is refused} -body {
    matched::guard_ring -dir $dir -width 0.6 -box {0 0 10 0.595}
} -returnCodes error -match glob -result {*smaller than the ring width*}

test guard_ring-box-inside-out {a box with its corners swapped is refused} -body {
    matched::guard_ring -dir $dir -box {10 10 0 0}
} -returnCodes error -match glob -result {*empty or inside out*}

test guard_ring-box-garbled {a box that is not four numbers is refused} -body {
    matched::guard_ring -dir $dir -box {0 0 ten 10}
} -returnCodes error -match glob -result {*-box must hold four numbers*}

test guard_ring-box-short {a box of three numbers is refused} -body {
    matched::guard_ring -dir $dir -box {0 0 10}
} -returnCodes error -match glob -result {*-box must be {x1 y1 x2 y2}*}

# MATCHED PAIR
test device_pair-unknown-option {an unknown option is refused} -body {
    matched::device_pair -dir $dir -well CS
} -returnCodes error -match glob -result {*unknown option -well*}

test device_pair-odd-fingers {an odd finger count cannot make ABBA} -body {
    matched::device_pair -dir $dir -fingers 3
} -returnCodes error -match glob -result {*-fingers must be a multiple of 4 for ABBA*}

test device_pair-six-fingers {six fingers are three units, which cannot make ABBA} -body {
    matched::device_pair -dir $dir -fingers 6
} -returnCodes error -match glob -result {*-fingers must be a multiple of 4 for ABBA*}

test device_pair-fingers-not-whole {a finger count that is no whole number is refused} -body {
    matched::device_pair -dir $dir -fingers 4.0
} -returnCodes error -match glob -result {*-fingers must be a whole number*}

test device_pair-no-fingers {zero fingers are refused} -body {
    matched::device_pair -dir $dir -fingers 0
} -returnCodes error -match glob -result {*-fingers must be a whole number of at least 1*}

test device_pair-below-kit-width {a finger just under the kit's 0.42 um is refused} -body {
    matched::device_pair -dir $dir -width 0.415
} -returnCodes error -match glob -result {*-width must be at least 0.42 um*}

test device_pair-short-gate {a gate just under 0.26 um, where the contacts leave one row, is refused} -body {
    matched::device_pair -dir $dir -length 0.255
} -returnCodes error -match glob -result {*-length must be at least 0.26 um*}

test device_pair-length-off-grid {a gate of 0.265 um, whose half is off the 5 nm grid, is refused} -body {
    matched::device_pair -dir $dir -length 0.265
} -returnCodes error -match glob -result {*-length must be a multiple of 0.01 um, got 0.265*}

test device_pair-width-off-grid {a finger of 1.005 um is refused} -body {
    matched::device_pair -dir $dir -width 1.005
} -returnCodes error -match glob -result {*-width must be a multiple of 0.01 um, got 1.005*}

test device_pair-unknown-type {a device type other than n or p is refused} -body {
    matched::device_pair -dir $dir -type x
} -returnCodes error -match glob -result {*-type must be n (nfet) or p (pfet)*}

test device_pair-unknown-order {an order other than ABBA or BAAB is refused} -body {
    matched::device_pair -dir $dir -order ABAB
} -returnCodes error -match glob -result {*-order must be ABBA or BAAB*}

test device_pair-guard-word {a guard that is not 0 or 1 is refused} -body {
    matched::device_pair -dir $dir -guard yes
} -returnCodes error -match glob -result {*-guard must be 0 or 1*}

test device_pair-unknown-flavour {a flavour other than regular or lvt is refused} -body {
    matched::device_pair -dir $dir -flavour hvt
} -returnCodes error -match glob -result {*-flavour must be regular or lvt, got 'hvt'*}

test device_pair-lvt-pfet-short-gate {a pfet_01v8_lvt gate just under its 0.35 um is refused} -body {
    matched::device_pair -dir $dir -type p -flavour lvt -length 0.34
} -returnCodes error -match glob -result {*-length must be at least 0.35 um*}

test device_pair-body-of-nmos {an nMOS pair has no nwell to name} -body {
    matched::device_pair -dir $dir -type n -body CS
} -returnCodes error -match glob -result {*-body names the nwell of a pMOS pair*}

test device_pair-body-without-ring {a body port without the ring is refused} -body {
    matched::device_pair -dir $dir -type p -body CS -guard 0
} -returnCodes error -match glob -result {*-body is the ring's port, so it needs -guard 1*}

test device_pair-body-own-net {a body on one of the pair's own nets is refused} -body {
    matched::device_pair -dir $dir -type p -body S
} -returnCodes error -match glob -result {*-body S is one of the cell's own nets (DA, DB, GA, GB, S)*}

test device_pair-body-garbled {a body that is no plain net name is refused} -body {
    matched::device_pair -dir $dir -type p -body {C S}
} -returnCodes error -match glob -result {*-body must be a plain net name, got 'C S'*}

# CURRENT MIRROR
test current_mirror-ratio-not-whole {a ratio of 1.5 is refused} -body {
    matched::current_mirror -dir $dir -ratio 1.5
} -returnCodes error -match glob -result {*-ratio must be a whole number of at least 1*}

test current_mirror-ratio-zero {a ratio of 0 is refused} -body {
    matched::current_mirror -dir $dir -ratio 0
} -returnCodes error -match glob -result {*-ratio must be a whole number of at least 1*}

test current_mirror-ratio-garbled {a ratio that is no number is refused} -body {
    matched::current_mirror -dir $dir -ratio two
} -returnCodes error -match glob -result {*-ratio must be a whole number*}

test current_mirror-odd-fingers {an odd reference finger count is refused} -body {
    matched::current_mirror -dir $dir -fingers 5
} -returnCodes error -match glob -result {*-fingers must be a multiple of 4*}

test current_mirror-below-kit-width {a finger just under the kit's 0.42 um is refused} -body {
    matched::current_mirror -dir $dir -width 0.415
} -returnCodes error -match glob -result {*-width must be at least 0.42 um*}

test current_mirror-unknown-option {an unknown option is refused} -body {
    matched::current_mirror -dir $dir -flavour lvt
} -returnCodes error -match glob -result {*unknown option -flavour*}

test current_mirror-unknown-type {a device type other than n or p is refused} -body {
    matched::current_mirror -dir $dir -type x
} -returnCodes error -match glob -result {*-type must be n (nfet) or p (pfet)*}

test current_mirror-output-source-own-net {an output source on the mirror's output is refused} -body {
    matched::current_mirror -dir $dir -output_source IOUT
} -returnCodes error -match glob -result {*-output_source IOUT is one of the cell's own nets (IREF, IOUT, VSS)*}

test current_mirror-output-source-rail {an output source on the pfet mirror's own rail is refused} -body {
    matched::current_mirror -dir $dir -type p -output_source VDD
} -returnCodes error -match glob -result {*-output_source VDD is one of the cell's own nets (IREF, IOUT, VDD)*}

test current_mirror-output-source-garbled {an output source that is no plain net name is refused} -body {
    matched::current_mirror -dir $dir -output_source 1X
} -returnCodes error -match glob -result {*-output_source must be a plain net name, got '1X'*}

# TRANSMISSION GATE
test transmission_gate-unknown-flavour {a flavour other than regular or lvt is refused} -body {
    matched::transmission_gate -dir $dir -flavour hvt
} -returnCodes error -match glob -result {*-flavour must be regular or lvt, got 'hvt'*}

test transmission_gate-lvt-short-gate {an lvt gate just under the pfet_01v8_lvt's 0.35 um is refused} -body {
    matched::transmission_gate -dir $dir -flavour lvt -length 0.345
} -returnCodes error -match glob -result {*-length must be at least 0.35 um*}

test transmission_gate-regular-short-gate {a regular gate just under 0.26 um is refused} -body {
    matched::transmission_gate -dir $dir -flavour regular -length 0.255
} -returnCodes error -match glob -result {*-length must be at least 0.26 um*}

test transmission_gate-below-kit-width {a finger just under the kit's 0.42 um is refused} -body {
    matched::transmission_gate -dir $dir -width 0.415
} -returnCodes error -match glob -result {*-width must be at least 0.42 um*}

test transmission_gate-odd-fingers {an odd finger count is refused} -body {
    matched::transmission_gate -dir $dir -fingers 3
} -returnCodes error -match glob -result {*-fingers must be even*}

test transmission_gate-one-finger {a single finger is refused} -body {
    matched::transmission_gate -dir $dir -fingers 1
} -returnCodes error -match glob -result {*-fingers must be a whole number of at least 2*}

# CALLER'S CELL
test caller-cell-kept {a generator leaves the caller's cell open and unchanged} -setup {
    cellname create caller_cell
    load caller_cell -silent
    box values 0 0 100 100
    paint metal1
} -body {
    matched::guard_ring -dir $dir -name ring_for_caller
    select top cell
    set bbox [select bbox]
    select clear
    list [cellname list self] $bbox
} -result {caller_cell {0 0 100 100}}

test caller-cell-refused {a generator refuses the name of the cell being edited} -setup {
    cellname create caller_open
    load caller_open -silent
} -body {
    matched::unit_cap -dir $dir -name caller_open
} -returnCodes error -match glob -result {*-name caller_open is the cell being edited*}

test caller-selection-kept {a generator called while the caller has a selection draws its own cell} -setup {
    cellname create caller_selecting
    load caller_selecting -silent
    box values 0 0 100 100
    paint metal1
    select top cell
} -body {
    set result [matched::device_pair -dir $dir -name pair_for_selecting]
    select clear
    select top cell
    set bbox [select bbox]
    select clear
    list [cellname list self] $bbox [file exists [dict get $result file]]
} -result {caller_selecting {0 0 100 100} 1}

test caller-selection-kept-unit-cap {unit_cap, which draws through a scratch cell, also keeps to its own cell} -setup {
    cellname create caller_selecting_cap
    load caller_selecting_cap -silent
    box values 0 0 100 100
    paint metal1
    select top cell
} -body {
    set result [matched::unit_cap -dir $dir -name unit_for_selecting]
    select clear
    select top cell
    set bbox [select bbox]
    select clear
    list [cellname list self] $bbox [file exists [dict get $result file]]
} -result {caller_selecting_cap {0 0 100 100} 1}

cleanupTests
