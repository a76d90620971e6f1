# The matched layout library

`matched` is a Tcl package for Magic with the sky130A tech. Each generator draws one cell from scratch, saves it as `NAME.mag` in its output folder (build/mag unless told otherwise) and returns a dict with the cell's name, file, bounding box and ports. Devices come from Magic's own sky130 device generators, and everything around them (placement, dummies, routing, taps and labels) is drawn by the library.

    lappend auto_path lib
    package require matched
    matched::cap_array -name cap_array -groups {A B} -map {ABAB BABA ABAB BABA}

Options are Tcl option pairs, lengths are in um and every coordinate is snapped to the 5 nm grid. A generator refuses an unknown option, a length that is zero, negative or no number, and a size outside the kit's range, with a message that names the option. Every port is a label on metal in the cell's top level, numbered in the order of the port tables below, which is the order of the extracted subcircuit.

## matched::unit_cap

One sky130_fd_pr__cap_mim_m3_1 with its bottom plate on met3 and its top plate brought to met4 through the capm contact. At 3.0 x 3.0 um it is about 20 fF at tt.

| option | default | meaning |
|---|---|---|
| -name | unit_cap | cell name |
| -width, -length | 3.0 | capm size, 2.0 to 30.0 um |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| TOP | met4 | top plate (capm) |
| BOTTOM | met3 | bottom plate |

![unit_cap](unit_cap.png)

## matched::cap_array

A common-centroid array of unit capacitors drawn from a group map. The map is a list of rows, top row first, each a string of group letters (A to Z), with "." for a dummy unit. The generator adds a full ring of dummy units around the map.

| option | default | meaning |
|---|---|---|
| -name | cap_array | cell name |
| -map | (none) | rows of group letters and "." |
| -groups | the letters of the map, sorted | order of the group ports; every letter of the map must be listed |
| -off_centroid | (none) | groups allowed off the common centroid |
| -width, -length | 3.0 | unit capm size, 2.0 to 30.0 um |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| TOP | met4 | shared top plate of every core unit |
| one per group, in -groups order | met3 | bottom plates of that group |
| DUMMY_TOP | met4 | top plates of the dummy ring |
| DUMMY_BOTTOM | met3 | bottom plates of the dummy ring and of every "." in the core |

Each group's centroid must fall on the centre of the map, counted in rows and columns, or the map is refused. A group whose centroid may lie elsewhere (a single LSB unit, for example) must be named in `-off_centroid`. The returned dict adds the group order and the unit pitch.

Routing follows the unit grid:

- The dummy ring's bottom plates are joined in met3 and its top plates by a met4 ring outside the array.
- Every core row has its own channel with one met2 track per group. Rows of the lower half reach down into the channel below them and rows of the upper half up into the channel above, so that the core is routed alike on both sides of the middle channel.
- The track order turns by one group from channel to channel, so that each group lies next to the dummy rows equally often.
- Each unit's bottom plate reaches its track through a met3 tab at the unit's right edge. The tab keeps the 1.34 um capm.11 spacing from every other unit's capm, which sets the column pitch.
- The group tracks meet vertical met3 straps on the left of the array, where the group ports are.
- The top plates are joined by a met4 bar over each core column and one join bar in the middle channel. No top-plate metal runs along a track, and every bar crosses each track of an inner channel once, so each group sees the same overlap with the top plate.
- A dummy inside the core keeps the shared top plate, so that the grid stays regular, and adds a fixed capacitance from TOP to DUMMY_BOTTOM.

The map decides how evenly the extracted top-plate parasitics fall on the groups. A unit beside the dummy ring couples less to TOP than a unit in the middle, because its neighbour's top plate is DUMMY_TOP. With the map ABBA, BAAB, BAAB, ABBA, group A holds the four corners and the four inner places and group B all the other edge places, and the extraction gives 11.38 fF from A to TOP against 11.06 fF from B to TOP. That is about 1850 ppm of the 8-unit group and alone would break the cap_ratio row (1000 ppm). The checkerboard ABAB, BABA, ABAB, BABA gives both groups two corners and the same number of edge places, and the two parasitics come out equal (11.22 fF each). The sign-off instance therefore uses the checkerboard. These figures come from `signoff extract signoff/primitives.toml cap_array` (Magic's extraction, which takes no corner) at commit ec6e93d, with the map of layout/cap_array.tcl set to each of the two maps in turn. The unit is 19.85 fF at tt in the kit's continuous model, which signoff simulates: 2 fF/um2 over a capm that the model grows by 0.15 um on each side, 3.15 x 3.15 um.

![cap_array](cap_array.png)

## matched::guard_ring

A closed tap ring around a given box, strapped in met1 over its whole width. The p type is a p+ substrate ring; the n type is an n+ ring in an nwell that overlaps the tap by 0.18 um on both sides. Contacts (licon and mcon) run in a continuous strip along the middle of the ring. The ring's inner edge lies on the box, so that a caller can place devices up to the box.

| option | default | meaning |
|---|---|---|
| -name | guard_ring | cell name |
| -type | p | p (substrate ring) or n (ring in nwell) |
| -box | {0 0 10 10} | the box inside the ring, {x1 y1 x2 y2} |
| -width | 0.6 | ring width, at least 0.41 um (p) or 0.48 um (n, for the 0.84 um nwell) |
| -net | VSS for p, VDD for n | port name |
| -dir | build/mag | output folder |

A box narrower or lower than the ring width is refused. The only port is the net, labelled on the met1 strap below the box.

`matched::draw_guard_ring` paints the same ring into the cell being edited, for generators that put their devices inside a ring of their own.

| p ring (guard_ring) | n ring (nwell_guard_ring) |
|---|---|
| ![guard_ring](guard_ring.png) | ![nwell_guard_ring](nwell_guard_ring.png) |

## MOS devices

The three MOS generators share one way of drawing. Each finger is one device from Magic's generator (`sky130::sky130_fd_pr__nfet_01v8_draw` and its kin) with nf 1 and guard 0, so that no ring of Magic's own is drawn, and with its gate contact either at the top or at the bottom. The fingers are placed one by one at the pitch of the device's two diffusion contacts, so that neighbours share a diffusion column. Everything else (dummies, straps, vias, rings and labels) is drawn by the library. device_pair and current_mirror also return the unit pattern and the nets of the gates and columns in row order.

The rules below hold for all three:

- A finger is at least 0.42 um wide, the kit's minimum. The gate is at least 0.26 um long, because below that the gate contacts of neighbouring fingers on one side come closer than poly and local interconnect allow, and Magic's generator would stagger them out of our row. The lvt pfet keeps its own minimum of 0.35 um.
- Width and length are multiples of 0.01 um, because Magic's generator centres the gate on its origin and each half must fall on the 5 nm grid.
- -width is the width of one finger, as in Magic's generator. A device of 4 fingers at -width 1.0 has W 4 um in the schematic.
- Drain and source columns are joined by met2 straps, with a via on each column that belongs to the strap's net. Gates are joined by met2 straps over their contacts or by a met1 bar.
- Rings are drawn by `matched::draw_guard_ring`, 0.6 um wide and 0.4 um clear of everything inside. A p+ ring sits round nfets and an n+ ring round pfets. An n ring has nwell over its whole inside.

### matched::device_pair

A matched pair of nfet_01v8 or pfet_01v8 devices (or their lvt flavours) with a common source, interdigitated ABBA. The unit of the pattern is two fingers around one drain column, so that the row reads source, A, drain A, A, source, B, drain B, B, source, and so on. Every drain column belongs to one device, both devices own the same number of drain columns, and both ends of the row are source. A dummy finger sits at each end. Its gate and both of its columns are on S, so it carries no current and LVS drops it as a shorted device.

| option | default | meaning |
|---|---|---|
| -name | device_pair | cell name |
| -type | n | n (nfet_01v8) or p (pfet_01v8) |
| -flavour | regular | regular, or lvt (nfet_01v8_lvt, pfet_01v8_lvt) |
| -width | 1.0 | width of one finger, at least 0.42 um |
| -length | 0.5 | gate length, at least 0.26 um (0.35 um for the lvt pfet) |
| -fingers | 4 | fingers of each device, a multiple of 4 (two ABBA units) |
| -order | ABBA | ABBA puts device A at the ends, BAAB puts device B there |
| -guard | 1 | 1 draws the ring; 0 leaves it to the caller |
| -body | VDD for p | a port of this name for a pMOS pair's nwell and n+ ring, other than the pair's own nets (with the ring only) |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| DA, DB | met2 | drains of A and B |
| GA, GB | met2 | gates of A and B |
| S | met2 | common source |
| VSS (n), VDD or the -body net (p) | met1 | the ring, which is the body; absent with -guard 0 |

With -body a pMOS pair can have its nwell on its own common source, joined by the caller, which the comparator's input pair does so that its threshold does not move with the common mode. An nMOS pair's body is the substrate, so -body is refused for it.

The routing is drawn so that the two drains see nearly the same wiring. A's gate contacts and B's drain strap are at the top, and B's gate contacts and A's drain strap at the bottom, at the same levels. The four straps have one length, set by the active part of the row. The source strap runs over the middle of the channel. Each drain strap therefore lies beside the other device's gate strap, and each drain column passes under the other device's gate strap. In the extraction of the sign-off instance (`signoff extract signoff/primitives.toml nmos_pair pmos_pair`, commit 2d4ee78), the wiring capacitance summed over all neighbours is 7.711 fF on DA and 7.703 fF on DB, and DA to GB (3.008 fF) equals DB to GA (3.009 fF). The gates differ more (GA 12.853 fF, GB 12.687 fF). The dummies' gate contacts, which are on S, sit in the top row next to the GA strap. The pmos_pair gives 8.194 fF and 8.186 fF on the drains.

Without its ring (-guard 0) the pair has no tap. Magic's full DRC then reports LU.2 on the n pair and LU.3 and nwell.4 on the p pair, and the body port is gone (tests/mos.test). A caller that puts the pair inside a ring of its own must supply the tap.

| nmos_pair | pmos_pair |
|---|---|
| ![nmos_pair](nmos_pair.png) | ![pmos_pair](pmos_pair.png) |

### matched::current_mirror

A 1:N nfet_01v8 mirror with its sources on VSS, or a pfet_01v8 mirror with its sources on VDD. The row uses the same two-finger units as the pair, with a dummy finger at each end. The reference units are spread evenly over each half of the row, and the row is symmetric about its centre, so that both devices have the same centroid. A 1:1 mirror of 4 fingers reads R O O R in units, and a 1:3 mirror reads O R O O O O R O.

| option | default | meaning |
|---|---|---|
| -name | current_mirror | cell name |
| -type | n | n (nfet_01v8, p+ ring on VSS) or p (pfet_01v8, n+ ring on VDD) |
| -width | 2.0 | width of one finger, at least 0.42 um |
| -length | 1.0 | gate length, at least 0.26 um |
| -fingers | 4 | fingers of the reference, a multiple of 4 |
| -ratio | 1 | N, a whole number; the output has N times the reference's fingers |
| -output_source | (none) | a port for the output devices' sources, apart from the rail |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| IREF | met1 | reference drain and every gate |
| IOUT | met2 | output drains |
| the -output_source net | met2 | output sources, when given |
| VSS (n) or VDD (p) | met1 | the ring, the reference's sources (and the outputs' unless split) and the body |

All gate contacts sit at the top under one met1 bar, and the reference drain columns rise straight into that bar, which makes the diode. The output drains are joined by a met2 strap below the row, and the source columns run down in met1 into the ring.

With -output_source the output devices' sources go to a met2 strap below the output strap, so that a switch can sit between them and the rail while the reference keeps its own sources on the rail. The row's diffusion is then cut wherever a reference unit meets an output unit (0.7 um between the two contact columns), and each end dummy takes the source of its neighbour. The comparator's tail is such a mirror, 1:3 in the pfet flavour, with its clocked switch on the output side.

![current_mirror](current_mirror.png)

### matched::transmission_gate

An nfet and a pfet in parallel between A and B, with complementary gates, in the regular or the lvt flavour. The nfet sits at the bottom in a p+ ring with its gate contacts at the bottom, and the pfet above it in an n+ ring with its gate contacts at the top. Columns alternate between A and B, starting and ending with A. In each device the A and B columns are joined by two met2 straps on the side away from the gate contacts, and A and B are carried across both rings in met3.

| option | default | meaning |
|---|---|---|
| -name | transmission_gate | cell name |
| -flavour | lvt | regular (nfet_01v8, pfet_01v8) or lvt (nfet_01v8_lvt, pfet_01v8_lvt) |
| -width | 2.5 | width of one finger, at least 0.42 um |
| -length | 0.35 | gate length, at least 0.26 um, and at least 0.35 um in the lvt flavour |
| -fingers | 4 | fingers of each device, even and at least 2 |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| A, B | met3 | the two sides of the switch |
| EN | met1 | nfet gates |
| ENB | met1 | pfet gates |
| VDD | met1 | the n ring (pfet body) |
| VSS | met1 | the p ring (nfet body) |

The sign-off instance uses the lvt flavour. Finding R4 of the design review shows a W 10 um gate of regular devices at 101 kOhm with a 0.9 V input at ss, 1.62 V and −40 C, and the lvt pair at 1.7 kOhm. The switch_resistance bench measures 1.92 kOhm at that crossing on the extracted instance (see the datasheet below).

![transmission_gate](transmission_gate.png)

## matched::device_row

A row of single-finger devices, each on its own diffusion, in a guard ring, for the small switches, inverters and latches that sit beside the matched structures. Every device is given as {W L GATE LEFT RIGHT}: its gate contact sits below its channel and goes to a met2 track below the row, and its two columns go to met2 tracks above. A gap entry {gap D} adds D um between two neighbours.

| option | default | meaning |
|---|---|---|
| -name | device_row | cell name |
| -type | n | n (nfet_01v8, p+ ring) or p (pfet_01v8, n+ ring with nwell over the inside) |
| -devices | (none) | the devices, left to right, with W at least 0.42 um and L at least the kind's least (0.15 um) |
| -above, -below | (none) | track levels above and below the row, nearest first |
| -rail | VSS for n, VDD for p | the ring's net |
| -join | 1 | 1 joins, in met3 at the row's nearer end, each net that has tracks on both sides |
| -dir | build/mag | output folder |

A level holds one net, which runs the ring's full width, or {NET narrow}, which spans only that net's terminals, or two nets, which share the level: the first takes the left half and the second the right half, each over its own terminals. A mirrored pair of nets (LP and LN, say) therefore sits at one height, and a pair whose terminals cross the middle is refused. Tracks of the rail run on over the ring and are tied to it at both ends. Every terminal needs a track on its side and every track a terminal. The ports are the tracks (the first one of a net that has two), and the rail's ring when the rail has no track. The returned dict adds the y of each track and the rectangles of each net's tracks, so that a caller can reach them.

A single finger has no neighbour on its gate side, so the row takes gates down to 0.15 um, which a pair or mirror row cannot (tests/rows.test draws L 0.15 to 6 um). The comparator draws five such rows.

## Sign-off instances

| cell | script | drawn as |
|---|---|---|
| unit_cap | layout/unit_cap.tcl | one 3.0 x 3.0 um unit |
| cap_array | layout/cap_array.tcl | groups A and B, 8 units each, checkerboard 4 x 4 core in a dummy ring (36 units) |
| guard_ring | layout/guard_ring.tcl | p+ ring round an empty 10 x 10 um box |
| nwell_guard_ring | layout/nwell_guard_ring.tcl | n+ ring in nwell round an empty 10 x 10 um box |
| nmos_pair | layout/nmos_pair.tcl | nfet_01v8 pair, ABBA, 4 fingers each of W 6 um and L 3 um (W 24 um), in a p+ ring |
| pmos_pair | layout/pmos_pair.tcl | pfet_01v8 pair, ABBA, 4 fingers each of W 6 um and L 3 um (W 24 um), in an n+ ring |
| current_mirror | layout/current_mirror.tcl | 1:1 nfet_01v8 mirror, 4 fingers each of W 3 um and L 6 um (W 12 um) |
| transmission_gate | layout/transmission_gate.tcl | nfet_01v8_lvt and pfet_01v8_lvt, L 0.35 um, 4 fingers of 2.5 um each (W 10 um) |

Each has an xschem schematic of the same name in xschem/. In `signoff run signoff/primitives.toml` at commit 5af5505, drc, lvs and pex pass on all eight cells except lvs on the two rings (below), and the areas are those of the datasheet. The pairs and the mirror were first drawn at 4 fingers of W 1 um and L 0.5 um (pairs) and of W 2 um and L 1 um (mirror). With those sizes the Monte Carlo rows read 20.1 mV (pair_offset) and 12.0 % (mirror_ratio) at three sigma (`signoff sim signoff/primitives.toml pair_offset` and `mirror_ratio` at tt, on the layouts of commit ff0d82c), against limits of 3 mV and 2 %, so both were made larger. A larger gate area lowers the threshold mismatch, and the mirror's longer gate also raises its overdrive at 20 uA. `make pictures` writes the pictures above from the layouts (Magic writes the GDS, doc/render_layout.py draws it with KLayout's layer colours).

Signoff's LVS refuses an analog cell whose schematic holds no device, and a ring round an empty box holds none. Until that changes, the two rings stay on the pending list and tests/guard_ring.test stands in. It extracts each ring with Magic and checks that the netlist holds the one port and no device, and that the tap, the met1 strap and (for the n ring) the nwell close round the box.

## Benches

The benches in benches/ are plain ngspice decks that signoff runs on the extracted cells. Each prints its figures as "name = value".

| bench | cell | what it does | figures |
|---|---|---|---|
| cap_ratio | cap_array | The top plate floats. Group A's bottom plate is pulsed from 0 to VDD and back, then group B's, with the dummies held at ground. The ratio of the two top-plate steps is C_A / C_B. | error_ppm (magnitude), signed_error_ppm, step_a_mv, step_b_mv |
| switch_resistance | transmission_gate | EN at VDD and ENB at ground. A sits 5 mV above and B 5 mV below a level swept from 0 to 1.2 V in 0.1 V steps. R is the 10 mV across over the current into A. | ron_ohm, current_ua and level_v at each level |
| pair_offset | nmos_pair | Both devices diode-connected, each fed 10 uA. The offset is V(GA) − V(GB). | offset_mv, vgs_v |
| mirror_ratio | current_mirror | 20 uA into IREF, and IOUT held at V(IREF) by a follower. The error is I(IOUT) / 20 uA − 1. | error_pct, vgs_v |

The cap_ratio bench pulses each group from the same state, so the 1e15 Ohm leak that gives the top plate its DC point moves both steps alike (a staircase, B stepped on top of A, reads 0.006 ppm from the leak). The steps are read from the waveform on an even time grid, because ngspice keeps only seven digits of a measure, which alone is 0.5 ppm of a step. pair_offset and mirror_ratio take 20 Monte Carlo samples at tt, as the specification asks.

The bench suite (`make bench-tests`, tests/bench) holds two of the benches against hand calculations at tt, 27 C and 1.8 V. It runs the decks with ngspice on the netlists of `signoff extract`.

- cap_ratio: each group's capacitance to TOP is summed from the extracted netlist, the MIM units sized by the kit's model and every wiring capacitor between TOP and that group added. A step must equal VDD times the group's share of all capacitance on TOP within 10 ppm, and the signed error must agree within 0.05 ppm plus 100 ppm of its value. On the sign-off array both steps read 891.47 mV and the hand values give C_A = C_B = 169.98 fF of 343.22 fF on TOP. A hand-written case in which group A has 1 fF more wiring to TOP (tests/cases/cap_array_skewed.spice) must read about +24,000 ppm, and about −23,400 ppm with A and B exchanged in its ports, where error_ppm must still be the magnitude. A swapped group shows as a change of sign, and a factor of 2 moves every step.
- switch_resistance: a separate operating point with 0.605 V on A and 0.595 V on B (tests/cases/switch_point.sp) gives the current into A and out of B. These agree within 1 ppm, and 10 mV over that current (251.6 Ohm at tt) must equal the bench's ron_ohm at 0.6 V within 10 ppm.

The hand checks' own code (benches/handcheck.tcl) has cases of its own in tests/bench/handcheck.test: a garbled or missing figure, a kit parameter that is garbled or absent, a MIM unit without a size, a garbled capacitor, a difference just inside and just past the tolerance on both sides, a missing netlist and a deck that ngspice refuses.

## Datasheet

Every figure below comes from one of two runs at commit 5af5505:

- S: `signoff run signoff/primitives.toml`, at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, slow passives) and ff_cold (1.98 V, −40 C, fast passives), with Monte Carlo at tt.
- X: `signoff sim signoff/primitives_crossings.toml BENCH --corner NAME`, once for each bench at each crossing corner, outside CI. It prints the samples' sigma and range, which S leaves out, and at tt it gives the same three-sigma figures as S.
- M: `signoff sim signoff/primitives.toml BENCH --corner tt --samples 300` for pair_offset and mirror_ratio, outside CI, at commit a28d041 (the same layouts and benches).

Areas and wiring capacitances come from S, which extracts without a corner. A wiring capacitance is the sum over all nets of the cell.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| unit_cap | 16.52 | 2.37 |
| cap_array | 1371.53 | 127.37 |
| guard_ring | 131.10 | 0.00 |
| nwell_guard_ring | 133.63 | 11.19 |
| nmos_pair | 367.05 | 33.90 |
| pmos_pair | 375.36 | 88.07 |
| current_mirror | 406.38 | 22.87 |
| transmission_gate | 87.63 | 16.40 |

### cap_array

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| cap_ratio error_ppm | 3.3e-9 | 8.0e-9 | 3.3e-8 | at most 1000 | S |
| top-plate step of one group (mV) | 891.47 | 803.44 | 978.95 | | S |

The two groups have equal extracted capacitance (11.22 fF of wiring each), so the error that the bench prints is the simulator's rounding. unit_cap, guard_ring, nwell_guard_ring and pmos_pair have no bench in the specification.

### transmission_gate

On-resistance (Ohm) at 10 mV across, EN at VDD:

| level (V) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| 0.0 | 141 | 230 | 93 | 124 | 199 |
| 0.1 | 150 | 250 | 98 | 136 | 215 |
| 0.2 | 161 | 276 | 103 | 151 | 235 |
| 0.3 | 176 | 310 | 109 | 171 | 258 |
| 0.4 | 195 | 355 | 117 | 201 | 286 |
| 0.5 | 220 | 413 | 128 | 248 | 321 |
| 0.6 | 252 | 490 | 141 | 332 | 367 |
| 0.7 | 292 | 602 | 156 | 514 | 432 |
| 0.8 | 350 | 786 | 176 | 1013 | 530 |
| 0.9 | 442 | 1066 | 203 | 1916 | 681 |
| 1.0 | 597 | 1234 | 246 | 1514 | 839 |
| 1.1 | 778 | 1123 | 317 | 1075 | 845 |
| 1.2 | 763 | 966 | 434 | 835 | 758 |
| largest | 778 | 1234 | 434 | 1916 | 845 |
| run | S | S | S | X | X |

The limit is 2500 Ohm at every level. The largest value falls where neither device has much overdrive, and at ss_cold it reaches 77 % of the limit at 0.9 V.

### nmos_pair

| figure | value | limit | run |
|---|---|---|---|
| offset, three sigma of 20 samples at tt | 2.22 mV | at most 3 (stretch) | S |
| offset, sigma and range of the samples at tt | 0.736 mV, −1.54 to 1.18 mV | | X at tt |
| gate voltage at 10 uA, tt | 0.634 V | | X at tt |
| offset, three sigma and sigma of 300 samples at tt | 1.73 mV, 0.584 mV | | M |

### current_mirror

| figure | value | limit | run |
|---|---|---|---|
| ratio error, three sigma of 20 samples at tt | 1.11 % | at most 2 (stretch) | S |
| ratio error, sigma and range of the samples at tt | 0.343 %, −0.31 to 0.84 % | | X at tt |
| gate voltage at 20 uA, tt | 0.830 V | | X at tt |
| ratio error, three sigma and sigma of 300 samples at tt | 1.16 %, 0.383 % | | M |

Twenty samples give sigma to about 16 % (one standard error), so the specification's figure can move by that much with the seeds. The 300-sample runs put the pair at 58 % and the mirror at 58 % of their limits.

## Crossing corners

signoff/primitives_crossings.toml includes the primitives' configuration and the locked crossing limits, and adds the corners ss_cold (1.62 V, −40 C, slow passives), ff_hot_low (1.62 V, 125 C, fast passives), ss_fast_passives (ss devices, 1.62 V, 125 C, fast passives) and ff_slow_passives (ff devices, 1.98 V, −40 C, slow passives). Every bench was run once at each of the five crossing corners (run X). Every row is met at every crossing corner, and nothing was mended.

| bench | tt | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | limit |
|---|---|---|---|---|---|---|
| cap_ratio error_ppm | 3.3e-9 | 8.0e-9 | 1.7e-8 | 1.7e-8 | 1.2e-8 | at most 1000 |
| switch_resistance, largest ron_ohm | 778 | 1916 | 845 | 1234 | 434 | at most 2500 |
| pair_offset, three sigma (mV) | 2.22 | 2.22 | 2.21 | 2.21 | 2.22 | at most 3 (stretch) |
| mirror_ratio, three sigma (%) | 1.11 | 1.33 | 0.91 | 0.89 | 1.35 | at most 2 (stretch) |

The transmission gate has no resistor or MIM in its path, so ss_fast_passives repeats ss_hot and ff_slow_passives repeats ff_cold, level for level. The pair's offset hardly moves with the corner, because at 10 uA the threshold mismatch dominates it.

## The guard-ring fault

The [[fault]] guard_ring_removed in signoff/primitives.toml applies tests/faults/guard_ring_removed.patch, which draws nmos_pair and pmos_pair with -guard 0, and rebuilds the layouts with `make layouts`. It must fail the primitives' drc. In run S it was caught by Magic's LU.2 (N-diff farther than 15 um from a P-tap) on nmos_pair, at 11 places.

## Layout tests

The layout tests run inside Magic (`make layout-tests`). tests/arguments.test feeds every generator bad arguments, among them an odd finger count for ABBA, a finger just under 0.42 um, an unknown flavour and a mirror ratio of 1.5. tests/mos.test draws the MOS generators beside their sign-off sizes and checks the following:

- The pair's diffusion and poly are mirror-symmetric about the row's centre, for the n and the p pair, in both orders.
- In the extraction, the devices of GA and GB have four fingers each and the same centroid, and the 1:1 and 1:3 mirrors have 4 reference fingers and 4 or 12 output fingers about one centroid.
- Both flavours of the transmission gate extract to four nfet fingers on EN and four pfet fingers on ENB between A and B.
- Eight variants (the smallest finger and gate, 12 fingers of W 3 um and L 2 um, a 1:3 and a 1:2 mirror, transmission gates of 2 fingers in both flavours and of 8 fingers) are clean in Magic's full DRC. The kit's KLayout deck runs only on the sign-off cells, inside signoff.
- Without its ring the pair breaks Magic's tap rules.
