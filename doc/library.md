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

## Sign-off instances

| cell | script | drawn as |
|---|---|---|
| unit_cap | layout/unit_cap.tcl | one 3.0 x 3.0 um unit |
| cap_array | layout/cap_array.tcl | groups A and B, 8 units each, checkerboard 4 x 4 core in a dummy ring (36 units) |
| guard_ring | layout/guard_ring.tcl | p+ ring round an empty 10 x 10 um box |
| nwell_guard_ring | layout/nwell_guard_ring.tcl | n+ ring in nwell round an empty 10 x 10 um box |

Each has an xschem schematic of the same name in xschem/. `make pictures` writes the pictures above from the layouts (Magic writes the GDS, doc/render_layout.py draws it with KLayout's layer colours).

Signoff's LVS refuses an analog cell whose schematic holds no device, and a ring round an empty box holds none. Until that changes, the two rings stay on the pending list and tests/guard_ring.test stands in. It extracts each ring with Magic and checks that the netlist holds the one port and no device, and that the tap, the met1 strap and (for the n ring) the nwell close round the box.
