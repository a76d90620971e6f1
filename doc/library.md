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
| -routing | channel | how the bottom plates are reached: `channel` or `under` (below) |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| TOP | met4 | shared top plate of every core unit |
| one per group, in -groups order | met3 | bottom plates of that group |
| DUMMY_TOP | met4 | top plates of the dummy ring |
| DUMMY_BOTTOM | met3 | bottom plates of the dummy ring and of every "." in the core |

Each group's centroid must fall on the centre of the map, counted in rows and columns, or the map is refused. A group whose centroid may lie elsewhere (a single LSB unit, for example) must be named in `-off_centroid`. The returned dict adds the group order and the unit pitch.

With `-routing channel` (the default) the routing follows the unit grid:

- The dummy ring's bottom plates are joined in met3 and its top plates by a met4 ring outside the array.
- Every core row has its own channel with one met2 track per group. Rows of the lower half reach down into the channel below them and rows of the upper half up into the channel above, so that the core is routed alike on both sides of the middle channel.
- The track order turns by one group from channel to channel, so that each group lies next to the dummy rows equally often.
- Each unit's bottom plate reaches its track through a met3 tab at the unit's right edge. The tab keeps the 1.34 um capm.11 spacing from every other unit's capm, which sets the column pitch.
- The group tracks meet vertical met3 straps on the left of the array, where the group ports are.
- The top plates are joined by a met4 bar over each core column and one join bar in the middle channel. No top-plate metal runs along a track, and every bar crosses each track of an inner channel once, so each group sees the same overlap with the top plate.
- A dummy inside the core keeps the shared top plate, so that the grid stays regular, and adds a fixed capacitance from TOP to DUMMY_BOTTOM.

The map decides how evenly the extracted top-plate parasitics fall on the groups. A unit beside the dummy ring couples less to TOP than a unit in the middle, because its neighbour's top plate is DUMMY_TOP. With the map ABBA, BAAB, BAAB, ABBA, group A holds the four corners and the four inner places and group B all the other edge places, and the extraction gives 11.38 fF from A to TOP against 11.06 fF from B to TOP. That is about 1850 ppm of the 8-unit group and alone would break the cap_ratio row (1000 ppm). The checkerboard ABAB, BABA, ABAB, BABA gives both groups two corners and the same number of edge places, and the two parasitics come out equal (11.22 fF each). The sign-off instance therefore uses the checkerboard. These figures come from `signoff extract signoff/primitives.toml cap_array` (Magic's extraction, which takes no corner) at commit ec6e93d, with the map of layout/cap_array.tcl set to each of the two maps in turn. The unit is 19.85 fF at tt in the kit's continuous model, which signoff simulates: 2 fF/um2 over a capm that the model grows by 0.15 um on each side, 3.15 x 3.15 um.

![cap_array](cap_array.png)

### Routing under the units

A channel holds one 0.4 um track for every group in every row, so the row pitch grows with the group count, and a ten-group array routed in channels takes 2.7 times the area of one routed under its units (table below). With `-routing under` the bottom plates are reached from below instead:

- Magic's MIM generator brings the bottom plate out to a via3 contact 1.66 um to the right of the capm. The under-routed unit drops that contact and grows its met3 plate 0.405 um below the capm, where a via2 lands 0.1 um from the capm (capm.8).
- Each core column carries one met2 track for every group that has a unit in it. A track runs from its group's bus up to that group's highest unit in the column and lies within the column's bottom plates, so the met3 plates shield it from the top plate. Only the 1.145 um gaps between the plates of neighbouring rows leave it open, and the top-plate metal crosses those gaps only beside the ring, where no track runs.
- The track slots are 0.28 um wide at a 0.42 um pitch across the plate, and the tracks of a column are spread evenly over them. A 4.5 um unit holds 11 tracks and a 2 um unit holds 5, and a map that needs more in one column is refused.
- Below the dummy ring, at the capm.11 distance of 1.34 um from its capm, one met3 bus per group crosses every column and takes that group's tracks. The buses are the group ports. A core dummy's track lands on the ring's bottom row instead.
- A met4 bar along each core row joins the top plates, and two spines in the gaps beside the ring join the bars. The ring's top plates are joined by a met4 ring over the ring units.
- The pitch is set by capm.11 alone: capm + 1.55 um across (0.2 um of plate and 1.34 um to the next capm) and capm + 1.75 um along a column (the 0.405 um landing and 1.34 um), for any number of groups.

The channel routing is unchanged by this mode. The cap_array sign-off cell, the only one that calls the generator, came out identical to that of the commit before (its .mag files compared with timestamps left out), and tests/binary_array.test checks that the default routing draws the same cell as `-routing channel`.

Area per unit for a 16 x 32 core of 4.5 um units, from `MAGIC_SCRIPT=doc/array_area.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lib/run_magic.tcl` at commit 8c4abb7. The two-group map is a checkerboard and the ten-group map is `binary_map -bits 9`. The cell includes the dummy ring, the straps or buses and the top-plate grid.

| groups | routing | pitch (um) | cell (um) | area per unit (um2) |
|---|---|---|---|---|
| 2 | channel | 7.75 x 7.10 | 265.87 x 128.60 | 66.8 |
| 2 | under | 6.05 x 6.25 | 204.55 x 113.50 | 45.3 |
| 10 | channel | 7.75 x 13.50 | 274.67 x 237.40 | 127.4 |
| 10 | under | 6.05 x 6.25 | 204.55 x 119.90 | 47.9 |

With ten groups the routing under the units takes 38 % of the channel routing's area. Ten buses take 6.4 um more height than two, and nothing else grows with the group count.

![binary_array](binary_array.png)

## matched::binary_map

A common-centroid map for a binary-weighted array, for `cap_array` to draw. It returns a dict with the map rows (`map`), the group letters from the largest group to the termination (`groups`), the units of each group (`units`) and the two single units (`off_centroid`), so that the result feeds `cap_array` directly:

    set map [matched::binary_map -bits 6 -rows 8 -columns 8]
    matched::cap_array -name binary_array -routing under -width 4.5 -length 4.5 \
        -map [dict get $map map] -groups [dict get $map groups] \
        -off_centroid [dict get $map off_centroid]

| option | default | meaning |
|---|---|---|
| -bits | 6 | N, for groups of 2^(N−1) down to 1 unit and one termination unit, 1 to 25 |
| -rows, -columns | 8 | core size, even, at least 2^N units; the rest are dummies |

Group A holds 2^(N−1) units, B half as many, and so on down to the single unit of bit N, which is followed by the termination unit. Every unit is paired with its mirror through the core's centre, so each group of two or more units, built of whole pairs, has its centroid exactly at the centre. The pairs are taken from the centre outwards, from the two diagonals of quadrants in turn in Thue-Morse order, and dealt out by the ruler sequence: every second pair to the largest group, every fourth to the next, and so on. So every group of four or more units has units in all four quadrants and reaches from the centre to the edge, and the innermost pair holds the two single units, on the two cells diagonally next to the centre. Cells left over after 2^N units stay dummies at the edge of the core. A core that cannot hold 2^N units, or has an odd side, is refused with a message that gives the counts.

tests/binary_array.test checks these properties for 6 bits in 8 x 8, 9 bits in 16 x 32 and 4 bits in 4 x 8 (16 dummies). The mean distance from the centre of every group of eight or more units is within 15 % of the whole core's.

## matched::finger_cap

A metal finger capacitor between two nets, for values from about 1 fF to 30 fF that no MIM unit reaches. The fingers of A and B alternate at one pitch, and each finger is drawn on met1 with met2 directly above it. The A fingers rise from a spine along the bottom and the B fingers hang from a spine along the top, so each tip stands off the other net's spine by the space. A via1 at the root of every finger ties its met1 and met2 in parallel through the spine. The generator draws nothing else, so the parent must keep the field under and around the capacitor clear of metal, diffusion and poly, or the value moves.

| option | default | meaning |
|---|---|---|
| -name | finger_cap | cell name |
| -fingers | 8 | finger count, a whole number of at least 2, A first |
| -length | 6.3 | finger length from its spine, at least 1.0 um |
| -width | 0.14 | finger width, 0.14 to 3.0 um |
| -space | 0.14 | space between fingers and gap at each tip, 0.14 to 0.5 um |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| A | met1 | bottom spine and its fingers |
| B | met1 | top spine and its fingers |

The limits follow the metal rules. 0.14 um is the least width and space of met1 and met2, and metal wider than 3 um would need 0.28 um of space. A finger must be at least 1 um long, so that with a tip gap of up to 0.5 um every pair of neighbours still faces over half of the shortest finger. The spines are 0.32 um wide, the height of a via1 landing.

The returned dict adds `facing_length`, the length over which A and B fingers face each other, (fingers − 1) × (length − space) in um, and the value follows it. Magic's extraction couples two edges of different nets at a separation s by value / (s + offset) aF per um, with 44 aF and 0.25 um for met1 and 50 aF and 0.3 um for met2 in the nominal rules of sky130A.tech. At 0.14 um this gives 0.2265 fF per um of facing length for a finger pair on both metals, so each um of finger length adds 1.58 fF to the 8-finger cell. In tests/finger_cap.test six variants pass Magic's full DRC, from 2 fingers of 4.25 um (1.00 fF, 0.54 x 5.03 um) to 16 fingers of 9 um (30.6 fF, 4.46 x 9.78 um), the values from Magic's extraction.

![finger_cap](finger_cap.png)

## matched::plate_array

Two MIM capacitors that share one bottom-plate net and keep their top plates apart, for the CNY block of the SAR ADC. Every bottom plate, of the core and of the dummy ring, lies in one met3 sheet (BOTTOM), and the top plates of the two groups are the sensitive nets. The map is written as for cap_array, but every row holds units of one group, the core holds exactly two groups and no dummy, and both groups must be common-centroid. A map that breaks any of these is refused with a message that names the row or the groups.

    matched::plate_array -name cny -width 4.5 -length 4.5 -map [list \
        [string repeat R 25] [string repeat G 25] [string repeat G 25] [string repeat R 25]]

| option | default | meaning |
|---|---|---|
| -name | plate_array | cell name |
| -map | (none) | rows of group letters, one letter per row |
| -width, -length | 3.0 | unit capm size, 2.0 to 30.0 um |
| -dir | build/mag | output folder |

| port | layer | net |
|---|---|---|
| first group in letter order | met4 | top plates of that group, on the left spine |
| second group | met4 | top plates of that group, on the right spine |
| BOTTOM | met3 | every bottom plate and the top plates of the dummy ring |

The returned dict adds the group order and the unit pitch. The generator draws the following:

- The units are the under-routed unit of cap_array, Magic's MIM without its bottom-plate contact. Their plates and the gaps between them are painted as one met3 sheet that reaches 0.405 um past the ring's capm. capm.11 (1.34 um from capm to unrelated met3) allows met3 that surrounds the capm, which the sheet does. Magic flags a separate met3 shape 1.1 um from a ring capm, and the sheet passes.
- The gap between capms is 0.84 um (capm.2a) both ways, and the pitch is capm + 0.84 um, 5.34 um for the 4.5 um unit. In every gap between rows lies a met4 shield rung of 0.43 um, 0.4 um from the units' met4 on each side, with via3 cuts to the sheet 0.32 um from every capm (capm.5 asks for 0.14 um). The gaps to the ring and between two rows of one group have their rung too, so every core row has the same shield above and below.
- A met4 bar over each core row joins its top plates. The bars of the first group run left into a channel beside the core and those of the second group run right, each to a spine that spans the whole core. Each channel is 5.35 um from capm to capm and holds, from the core outwards, a shield rail that joins the rungs, the spine and 0.4 um of space to the ring.
- Because one group's rows always lie between the other's, each spine passes rows of the other group. It passes them on met4 behind the rail, which is cut only where a bar of the spine's own group goes through. No metal of one top net crosses or faces metal of the other, and apart from which rows reach each spine the two nets are drawn as mirror images about the vertical centre line.
- The bars are as tall as a unit's met4 and the spines as wide. A 1 um bar joined to the wide met4 of a 4.5 um unit passes Magic and sky130A_mr.drc, but sky130A.lydrc flags every narrow met4 shape joined to wide met4 (m4.5ab). binary_array shows 200 such flags in that deck.
- The ring's top plates are joined by met4 bars over its rows and columns, with a via3 to the sheet in every gap between ring units.

Magic couples an edge by sidewall capacitance only to the nearest facing edge of its layer, and each top net's met4 faces only its own metal or BOTTOM. The extraction therefore holds no capacitor between the two top nets. A field solver would find a small residue through the shields, which we have not estimated.

We drew the CNY block's two capacitors of 50 units of 4.5 um in two shapes and measured them as below. Each net also couples 0.02 fF (a) or 0.17 fF (b) to the substrate.

| shape | core | cell (um) | area (um2) | G to R (fF) | G to BOTTOM (fF) | R to BOTTOM (fF) |
|---|---|---|---|---|---|---|
| (a) | 4 rows of 25, R G G R | 153.17 x 32.01 | 4903 | none | 170.73 | 170.81 |
| (b) | 20 rows of 5, R G G R five times | 46.37 x 117.45 | 5446 | none | 220.56 | 220.64 |

In both shapes the two nets' wiring differs by 0.08 fF. That is 0.05 % of the wiring and 34 ppm of either capacitor with its 2.16 pF of MIM (43.25 fF per unit at tt, as in the binary_array datasheet). Both shapes are clean in Magic's full DRC, in sky130A.lydrc and in sky130A_mr.drc with its FEOL, BEOL and off-grid groups. Note that sky130A.lydrc keeps its capm rules in its FEOL group, which it switches off. sky130A_mr.drc is therefore the KLayout check of capm.2b, capm.3, capm.5 and capm.11.

We recommend shape (a). It takes 10 % less area and its wiring is 23 % lower, because each net of (b) has a spine of 106 um against 20 um in (a) and ten bars that cross a channel against two. Shape (b) suits a tall floorplan at that cost.

These figures come from Magic at commit 5ae4ccb, where this generator was added. The maps were drawn by `matched::plate_array -width 4.5 -length 4.5`, extracted with `helpers::extracted_netlist NAME DIR 1` (wiring capacitors down to cthresh 0), checked with `helpers::drc_count` and written with `gds write`. The GDS was checked with `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc -rd input=NAME.gds -rd report=NAME.xml`, and with sky130A_mr.drc and `-rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1` as signoff runs it.

tests/plate_array.test draws shape (a) once. It must be clean in Magic's full DRC and extract to 50 units on each top net over BOTTOM, 62 dummies with both plates on BOTTOM and the ports G, R and BOTTOM. The two top nets must couple by less than 0.1 fF, and their wiring to BOTTOM must agree within 3 %. tests/arguments.test refuses a row that mixes groups, a third group, a dummy row in the core and a map that is not common-centroid, whose message must not offer -off_centroid.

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
| binary_array | layout/binary_array.tcl | `binary_map -bits 6` in an 8 x 8 core of 4.5 x 4.5 um units (32, 16, 8, 4, 2, 1 and the termination), dummy ring of 36 units, routed under the units |
| finger_cap | layout/finger_cap.tcl | 8 fingers of 6.3 um, width and space 0.14 um, facing over 43.12 um (10.03 fF) |
| guard_ring | layout/guard_ring.tcl | p+ ring round an empty 10 x 10 um box |
| nwell_guard_ring | layout/nwell_guard_ring.tcl | n+ ring in nwell round an empty 10 x 10 um box |
| nmos_pair | layout/nmos_pair.tcl | nfet_01v8 pair, ABBA, 4 fingers each of W 6 um and L 3 um (W 24 um), in a p+ ring |
| pmos_pair | layout/pmos_pair.tcl | pfet_01v8 pair, ABBA, 4 fingers each of W 6 um and L 3 um (W 24 um), in an n+ ring |
| current_mirror | layout/current_mirror.tcl | 1:1 nfet_01v8 mirror, 4 fingers each of W 3 um and L 6 um (W 12 um) |
| transmission_gate | layout/transmission_gate.tcl | nfet_01v8_lvt and pfet_01v8_lvt, L 0.35 um, 4 fingers of 2.5 um each (W 10 um) |

Each has an xschem schematic of the same name in xschem/. In `signoff run signoff/primitives.toml` at commit 5af5505, drc, lvs and pex pass on all eight cells except lvs on the two rings (below), and the areas are those of the datasheet. The pairs and the mirror were first drawn at 4 fingers of W 1 um and L 0.5 um (pairs) and of W 2 um and L 1 um (mirror). With those sizes the Monte Carlo rows read 20.1 mV (pair_offset) and 12.0 % (mirror_ratio) at three sigma (`signoff sim signoff/primitives.toml pair_offset` and `mirror_ratio` at tt, on the layouts of commit ff0d82c), against limits of 3 mV and 2 %, so both were made larger. A larger gate area lowers the threshold mismatch, and the mirror's longer gate also raises its overdrive at 20 uA. `make pictures` writes the pictures above from the layouts (Magic writes the GDS, doc/render_layout.py draws it with KLayout's layer colours).

Signoff's LVS refuses an analog cell whose schematic holds no device, and a ring round an empty box holds none. Until that changes, the two rings stay on the pending list and tests/guard_ring.test stands in. It extracts each ring with Magic and checks that the netlist holds the one port and no device, and that the tap, the met1 strap and (for the n ring) the nwell close round the box.

The same refusal meets finger_cap, whose schematic holds its two pins and no device (the coupling is wiring, which LVS does not compare). It has its own 'tool:' row, and tests/finger_cap.test stands in. The test extracts the cell with Magic and checks that the netlist has the ports A and B in that order, no device and no node but A, B and the substrate (Magic's VSUBS, which only the wiring capacitors reach), and that A couples to B within 10 % of the hand estimate. In `signoff extract` the substrate becomes untied_substrate, tied to ground through 1 mOhm. In run S2 (below) drc, lvs and pex pass on binary_array, and drc and pex on finger_cap.

## Benches

The benches in benches/ are plain ngspice decks that signoff runs on the extracted cells. Each prints its figures as "name = value".

| bench | cell | what it does | figures |
|---|---|---|---|
| cap_ratio | cap_array | The top plate floats. Group A's bottom plate is pulsed from 0 to VDD and back, then group B's, with the dummies held at ground. The ratio of the two top-plate steps is C_A / C_B. | error_ppm (magnitude), signed_error_ppm, step_a_mv, step_b_mv |
| binary_weights | binary_array | The top plate floats. Each group's bottom plate is pulsed from 0 to VDD and back in a slot of its own while the other groups and the dummies stay at ground. Each top-plate step over the termination unit's is that group's weight, and its error from 2^k is in units of the termination unit. | error_cu (the largest magnitude), weight_a to weight_f, error_a to error_f (signed), step_g_mv |
| finger_value | finger_cap | A steps from 0 to VDD while a source holds B at 0 V, and that source's current is integrated on an even time grid. The charge over the step divided by the step is C_AB. The substrate also sits at 0 V, so its capacitance moves no charge into B. | capacitance_ff, charge_fc, step_v |
| switch_resistance | transmission_gate | EN at VDD and ENB at ground. A sits 5 mV above and B 5 mV below a level swept from 0 to 1.2 V in 0.1 V steps. R is the 10 mV across over the current into A. | ron_ohm, current_ua and level_v at each level |
| pair_offset | nmos_pair | Both devices diode-connected, each fed 10 uA. The offset is V(GA) − V(GB). | offset_mv, vgs_v |
| mirror_ratio | current_mirror | 20 uA into IREF, and IOUT held at V(IREF) by a follower. The error is I(IOUT) / 20 uA − 1. | error_pct, vgs_v |

The cap_ratio bench pulses each group from the same state, so the 1e15 Ohm leak that gives the top plate its DC point moves both steps alike (a staircase, B stepped on top of A, reads 0.006 ppm from the leak). The steps are read from the waveform on an even time grid, because ngspice keeps only seven digits of a measure, which alone is 0.5 ppm of a step. pair_offset and mirror_ratio take 20 Monte Carlo samples at tt, as the specification asks.

finger_value has no row, because its value is information for the trims that will use the generator, so `signoff run` skips it ("not run, as no row uses them") and its figures come from `signoff sim`.

The bench suite (`make bench-tests`, tests/bench) holds four of the benches against hand calculations at tt, 27 C and 1.8 V. It runs the decks with ngspice on the netlists of `signoff extract`.

- cap_ratio: each group's capacitance to TOP is summed from the extracted netlist, the MIM units sized by the kit's model and every wiring capacitor between TOP and that group added. A step must equal VDD times the group's share of all capacitance on TOP within 10 ppm, and the signed error must agree within 0.05 ppm plus 100 ppm of its value. On the sign-off array both steps read 891.47 mV and the hand values give C_A = C_B = 169.98 fF of 343.22 fF on TOP. A hand-written case in which group A has 1 fF more wiring to TOP (tests/cases/cap_array_skewed.spice) must read about +24,000 ppm, and about −23,400 ppm with A and B exchanged in its ports, where error_ppm must still be the magnitude. A swapped group shows as a change of sign, and a factor of 2 moves every step.
- binary_weights (tests/bench/binary_weights.test): each group's capacitance to TOP is summed from the extracted netlist as for cap_ratio, and each weight must equal the group's capacitance over the termination unit's within 10 ppm. The hand weights are taken in the order of the subcircuit's ports, as the bench wires its sources by position. The run is repeated on a copy of the netlist whose group ports are reversed (G F E D C B A), where the bench reads weight_a near 1/32 and the hand check must follow. The reversed run must disagree with the hand weights of the native order, and the native run must disagree with hand weights doubled, so a swapped group or a factor of 2 cannot pass. error_cu must equal the largest |weight − 2^k| of the hand weights within 1e-5 Cu.
- finger_value (tests/bench/finger_value.test): the capacitance must agree within 10 % with the facing length times the coupling per um that the sidewall rules of sky130A.tech give at the drawn space, read from the tech file, and within 100 ppm with the sum of the capacitors between A and B in the extracted netlist. On the sign-off cell the estimate is 43.12 um × 0.2265 fF/um = 9.765 fF, 2.7 % under the bench's 10.034 fF. The tips of the eight fingers face the other spine across the same gap, and at the same rate their 1.12 um add 0.25 fF, which is nearly all of the difference. tests/finger_cap.test extracts two wires 20 um long and 0.14 um apart on each metal, and each pair couples exactly as its rule gives.
- switch_resistance: a separate operating point with 0.605 V on A and 0.595 V on B (tests/cases/switch_point.sp) gives the current into A and out of B. These agree within 1 ppm, and 10 mV over that current (251.6 Ohm at tt) must equal the bench's ron_ohm at 0.6 V within 10 ppm.

The hand checks' own code (benches/handcheck.tcl) has cases of its own in tests/bench/handcheck.test: a garbled or missing figure, a kit parameter that is garbled or absent, a MIM unit without a size, a garbled capacitor, a difference just inside and just past the tolerance on both sides, a missing netlist and a deck that ngspice refuses. The group weights are worked by hand on a three-group case in both port orders, and a netlist without the subcircuit, too few ports, a reference group with no capacitance and a garbled capacitor must fail. The finger check must fail on a tech file with a garbled or missing rule line, a rule given twice or only for a corner variant, a missing netlist and a figure that was not printed, and it has cases just inside and just past 10 % on both sides.

## Datasheet

Every figure below comes from one of two runs at commit 5af5505:

- S: `signoff run signoff/primitives.toml`, at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, slow passives) and ff_cold (1.98 V, −40 C, fast passives), with Monte Carlo at tt.
- X: `signoff sim signoff/primitives_crossings.toml BENCH --corner NAME`, once for each bench at each crossing corner, outside CI. It prints the samples' sigma and range, which S leaves out, and at tt it gives the same three-sigma figures as S.
- M: `signoff sim signoff/primitives.toml BENCH --corner tt --samples 300` for pair_offset and mirror_ratio, outside CI, at commit a28d041 (the same layouts and benches).
- S2: `signoff run signoff/primitives.toml -v` at commit e4c48c1, the first with binary_array and finger_cap. Every figure of the older cells came out as in S.
- F: `signoff sim signoff/primitives.toml finger_value --corner NAME` at tt, ss_hot and ff_cold, at commit e4c48c1.

Areas and wiring capacitances come from S, which extracts without a corner. A wiring capacitance is the sum over all nets of the cell.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| unit_cap | 16.52 | 2.37 |
| cap_array | 1371.53 | 127.37 |
| binary_array | 4006.1 | 511.35 |
| finger_cap | 15.72 | 12.13 |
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

### binary_array

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| binary_weights error_cu | 0.0227 | 0.0197 | 0.0264 | at most 0.05 | S2 |
| weight_a (32) | 32.023 | 32.020 | 32.026 | | S2 |
| weight_b (16) | 15.998 | 15.998 | 15.997 | | S2 |
| weight_c (8) | 8.0181 | 8.0157 | 8.0211 | | S2 |
| weight_d (4) | 4.0130 | 4.0112 | 4.0151 | | S2 |
| weight_e (2) | 1.9991 | 1.9992 | 1.9989 | | S2 |
| weight_f (1) | 1.0003 | 1.0002 | 1.0003 | | S2 |
| termination step (mV) | 27.878 | 25.120 | 30.623 | | S2 |

The error is wiring alone, since the row runs without mismatch. Each unit couples 2.1 to 2.3 fF of wiring to TOP beside its 43.25 fF of MIM at tt. A group's error in Cu is its own wiring less 2^k times the termination's, over the termination's capacitance, and the extraction gives 69.69, 34.23, 17.99, 9.17, 4.25, 2.16 and 2.15 fF from A to G. Group A couples 1.0 fF more than 32 times the termination's 2.15 fF, which is the 0.023 Cu at tt. The wiring does not follow the MIM over the cap corners, so the error is largest at cap low (ff_cold), where the units are smallest. The per-unit wiring does not follow a group's count of edge places or of track crossings in any simple way, and we have not traced it further.

### finger_cap

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| capacitance_ff | 10.034 | 10.034 | 10.034 | F |
| charge_fc | 18.061 | 16.255 | 19.867 | F |

Magic extracts one netlist without a corner (Cw0 A B 1.00338e-14), and a corner's capacitor setting reaches only the kit's own devices, so the value does not move with the corner. The bench has no row.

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

signoff/primitives_crossings.toml includes the primitives' configuration and the locked crossing limits, and adds the corners ss_cold (1.62 V, −40 C, slow passives), ff_hot_low (1.62 V, 125 C, fast passives), ss_fast_passives (ss devices, 1.62 V, 125 C, fast passives) and ff_slow_passives (ff devices, 1.98 V, −40 C, slow passives). Every bench was run once at each of the five crossing corners (run X). Every row is met at every crossing corner, and nothing was mended. binary_weights was run the same way at commit e4c48c1 with `signoff sim signoff/primitives_crossings.toml binary_weights --corner NAME`. Its figure follows only the cap corner, so ss_cold and ff_slow_passives repeat ss_hot, and ff_hot_low and ss_fast_passives repeat ff_cold.

| bench | tt | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | limit |
|---|---|---|---|---|---|---|
| cap_ratio error_ppm | 3.3e-9 | 8.0e-9 | 1.7e-8 | 1.7e-8 | 1.2e-8 | at most 1000 |
| binary_weights error_cu | 0.0227 | 0.0197 | 0.0264 | 0.0264 | 0.0197 | at most 0.05 |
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

tests/binary_array.test draws the binary maps and the arrays routed under their units. Every unit of the six-bit array and of the ten-group array from `binary_map -bits 9` (512 units in a 16 x 32 core) lands on its group's bus in the extraction, both arrays are clean in Magic's full DRC at the pitch of 6.05 x 6.25 um, and every met2 track lies within a core column's bottom plates. Core dummies reach the ring's bottom plates, five groups in a column of 2 um units (the most that fit) are clean and extract apart, and the default routing draws the same cell as `-routing channel`. tests/arguments.test refuses an unknown routing mode, a sixth group in a column of 2 um units, and maps that do not fit (seven bits in 8 x 8, an odd side, zero or 26 bits, a bit count of 6.5). tests/finger_cap.test refuses a finger of 0.995 um, a width or space of 0.135 um, a width over 3 um, a space over 0.5 um and finger counts of 1 and 2.5.
