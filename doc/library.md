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

The map decides how evenly the extracted top-plate parasitics fall on the groups. A unit beside the dummy ring couples less to TOP than a unit in the middle, because its neighbour's top plate is DUMMY_TOP. With the map ABBA, BAAB, BAAB, ABBA, group A holds the four corners and the four inner places and group B all the other edge places, and the extraction gives 11.38 fF from A to TOP against 11.06 fF from B to TOP. That is about 1850 ppm of the 8-unit group and alone would break the cap_ratio row (1000 ppm). The checkerboard ABAB, BABA, ABAB, BABA gives both groups two corners and the same number of edge places, and the two parasitics come out equal (11.22 fF each). The sign-off instance therefore uses the checkerboard. These figures come from `signoff extract signoff/primitives.toml cap_array` (Magic's extraction, which takes no corner) at commit ec6e93d, with the map of layout/cap_array.tcl set to each of the two maps in turn. The unit is 20.28 fF by the kit's model (2 fF/um2 of area and 0.38 fF/um of perimeter, as in the xschem symbol).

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

- A finger is at least 0.42 um wide, the kit's minimum. The gate is at least 0.26 um long, because below that Magic's generator staggers the gate contacts of neighbouring fingers, and ours must sit in one row. The lvt pfet keeps its own minimum of 0.35 um.
- Width and length are multiples of 0.01 um, because Magic's generator centres the gate on its origin and each half must fall on the 5 nm grid.
- -width is the width of one finger, as in Magic's generator. A device of 4 fingers at -width 1.0 has W 4 um in the schematic.
- Drain and source columns are joined by met2 straps, with a via on each column that belongs to the strap's net. Gates are joined by met2 straps over their contacts or by a met1 bar.
- Rings are drawn by `matched::draw_guard_ring`, 0.6 um wide and 0.4 um clear of everything inside. A p+ ring sits round nfets and an n+ ring round pfets. An n ring has nwell over its whole inside.

### matched::device_pair

A matched pair of nfet_01v8 or pfet_01v8 devices with a common source, interdigitated ABBA. The unit of the pattern is two fingers around one drain column, so that the row reads source, A, drain A, A, source, B, drain B, B, source, and so on. Every drain column belongs to one device, both devices own the same number of drain columns, and both ends of the row are source. A dummy finger sits at each end. Its gate and both of its columns are on S, so it carries no current and LVS drops it as a shorted device.

| option | default | meaning |
|---|---|---|
| -name | device_pair | cell name |
| -type | n | n (nfet_01v8) or p (pfet_01v8) |
| -width | 1.0 | width of one finger, at least 0.42 um |
| -length | 0.5 | gate length, at least 0.26 um |
| -fingers | 4 | fingers of each device, a multiple of 4 (two ABBA units) |
| -order | ABBA | ABBA puts device A at the ends, BAAB puts device B there |
| -guard | 1 | 1 draws the ring; 0 leaves it to the caller |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| DA, DB | met2 | drains of A and B |
| GA, GB | met2 | gates of A and B |
| S | met2 | common source |
| VSS (n) or VDD (p) | met1 | the ring, which is the body; absent with -guard 0 |

The routing is drawn so that the two drains see nearly the same wiring. A's gate contacts and B's drain strap are at the top, and B's gate contacts and A's drain strap at the bottom, at the same levels. The four straps have one length, set by the active part of the row. The source strap runs over the middle of the channel. Each drain strap therefore lies beside the other device's gate strap, and each drain column passes under the other device's gate strap. In the extraction of the sign-off instance (`signoff extract signoff/primitives.toml nmos_pair`, commit 4b5473a), the wiring capacitance summed over all neighbours is 2.249 fF on DA and 2.221 fF on DB, and DA to GB (0.857 fF) equals DB to GA (0.858 fF). The gates differ more (GA 2.825 fF, GB 2.666 fF). The dummies' gate contacts, which are on S, sit in the top row next to the GA strap. The pmos_pair gives 2.287 fF and 2.258 fF on the drains.

Without its ring (-guard 0) the pair has no tap. Magic's full DRC then reports LU.2 on the n pair and LU.3 and nwell.4 on the p pair, and the body port is gone (tests/mos.test). A caller that puts the pair inside a ring of its own must supply the tap.

| nmos_pair | pmos_pair |
|---|---|
| ![nmos_pair](nmos_pair.png) | ![pmos_pair](pmos_pair.png) |

### matched::current_mirror

A 1:N nfet_01v8 mirror with its sources on VSS. The row uses the same two-finger units as the pair, with a dummy finger at each end. The reference units are spread evenly over each half of the row, and the row is symmetric about its centre, so that both devices have the same centroid. A 1:1 mirror of 4 fingers reads R O O R in units, and a 1:3 mirror reads O R O O O O R O.

| option | default | meaning |
|---|---|---|
| -name | current_mirror | cell name |
| -width | 2.0 | width of one finger, at least 0.42 um |
| -length | 1.0 | gate length, at least 0.26 um |
| -fingers | 4 | fingers of the reference, a multiple of 4 |
| -ratio | 1 | N, a whole number; the output has N times the reference's fingers |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| IREF | met1 | reference drain and every gate |
| IOUT | met2 | output drains |
| VSS | met1 | the ring, every source and the body |

All gate contacts sit at the top under one met1 bar, and the reference drain columns rise straight into that bar, which makes the diode. The output drains are joined by a met2 strap below the row, and the source columns run down in met1 into the p+ ring.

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

The sign-off instance uses the lvt flavour. Finding R4 of the design review shows a W 10 um gate of regular devices at 101 kOhm with a 0.9 V input at ss, 1.62 V and −40 C, and the lvt pair at 1.7 kOhm. The switch_resistance bench, which will measure this instance, is not written yet.

![transmission_gate](transmission_gate.png)

## Sign-off instances

| cell | script | drawn as |
|---|---|---|
| unit_cap | layout/unit_cap.tcl | one 3.0 x 3.0 um unit |
| cap_array | layout/cap_array.tcl | groups A and B, 8 units each, checkerboard 4 x 4 core in a dummy ring (36 units) |
| guard_ring | layout/guard_ring.tcl | p+ ring round an empty 10 x 10 um box |
| nwell_guard_ring | layout/nwell_guard_ring.tcl | n+ ring in nwell round an empty 10 x 10 um box |
| nmos_pair | layout/nmos_pair.tcl | nfet_01v8 pair, ABBA, 4 fingers each of W 1 um and L 0.5 um, in a p+ ring |
| pmos_pair | layout/pmos_pair.tcl | pfet_01v8 pair, ABBA, 4 fingers each of W 1 um and L 0.5 um, in an n+ ring |
| current_mirror | layout/current_mirror.tcl | 1:1 nfet_01v8 mirror, 4 fingers each of W 2 um and L 1 um |
| transmission_gate | layout/transmission_gate.tcl | nfet_01v8_lvt and pfet_01v8_lvt, L 0.35 um, 4 fingers of 2.5 um each (W 10 um) |

Each has an xschem schematic of the same name in xschem/. In `signoff run signoff/primitives.toml` at commit 4b5473a, drc, lvs and pex pass on all eight cells except lvs on the two rings (below). The areas are 56.75 um2 (nmos_pair), 59.51 um2 (pmos_pair), 80.44 um2 (current_mirror) and 87.63 um2 (transmission_gate). `make pictures` writes the pictures above from the layouts (Magic writes the GDS, doc/render_layout.py draws it with KLayout's layer colours).

Signoff's LVS refuses an analog cell whose schematic holds no device, and a ring round an empty box holds none. Until that changes, the two rings stay on the pending list and tests/guard_ring.test stands in. It extracts each ring with Magic and checks that the netlist holds the one port and no device, and that the tap, the met1 strap and (for the n ring) the nwell close round the box.

## Layout tests

The layout tests run inside Magic (`make layout-tests`). tests/arguments.test feeds every generator bad arguments, among them an odd finger count for ABBA, a finger just under 0.42 um, an unknown flavour and a mirror ratio of 1.5. tests/mos.test draws the MOS generators beside their sign-off sizes and checks the following:

- The pair's diffusion and poly are mirror-symmetric about the row's centre, for the n and the p pair, in both orders.
- In the extraction, the devices of GA and GB have four fingers each and the same centroid, and the 1:1 and 1:3 mirrors have 4 reference fingers and 4 or 12 output fingers about one centroid.
- Both flavours of the transmission gate extract to four nfet fingers on EN and four pfet fingers on ENB between A and B.
- Eight variants (the smallest finger and gate, 12 fingers of W 3 um and L 2 um, a 1:3 and a 1:2 mirror, transmission gates of 2 fingers in both flavours and of 8 fingers) are clean in Magic's full DRC. The kit's KLayout deck runs only on the sign-off cells, inside signoff.
- Without its ring the pair breaks Magic's tap rules.
