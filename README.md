# VOLCAN matched-structure library and split-threshold SAR ADC

We build `matched`, a Tcl layout library of matched structures for Magic on SKY130, and prove it with a 10-bit split-threshold SAR ADC (220 kS/s, V_REF 1.2 V, supplies of 1.62 to 1.98 V, −40 to 125 C). The library draws the unit MIM capacitor, common-centroid capacitor arrays with a dummy ring (routed through channels or by met2 tracks under the units), binary-weighted common-centroid maps, pairs of capacitors on one bottom plate with shielded top plates, metal finger capacitors, tap guard rings, matched MOS pairs, the current mirror and the transmission gate. Each primitive has a sign-off instance, and benches measure the capacitor ratio, the weights of a 6-bit binary array, the finger capacitor's value, the switch's on-resistance, the pair's offset and the mirror's ratio on the extracted layouts (doc/library.md holds the datasheet). Of the ADC, the comparator and CNY are drawn from the library. The comparator's bench measures its offset against common mode, decision time, energy, noise and input charge with the ADC's clock and with C_G through A on INN (doc/comparator.md). CNY's bench runs its ten levels into the extracted comparator and measures the C_R level, the settling, the halving and the coupling of its two nodes (doc/cny.md). The other blocks follow.

The behavioural model in `model/` recomputes the switching energy of the split-threshold scheme (doc/energy_study.md) and holds the measurement code that turns bench data into DNL, INL, halving error, SINAD, SFDR and ENOB (doc/measurement.md).

Every layout is drawn by a Magic Tcl script that calls the library, and every schematic is netlisted by xschem, so nothing in `build/` is committed.

## Set-up

    make          # every layout (build/mag) and netlist (build/xschem) from source
    make test     # the unit tests, then `signoff run` on every configuration

`make test` runs three unit-test suites and prints each result as a line `SUITE tests: N passed, N failed`. The layout tests run inside Magic, the model tests in tclsh, and the bench tests run four primitives' benches with ngspice and hold them against hand calculations, test the post scripts of the comparator and CNY benches on synthetic waveforms, hold the comparator's offset search against a slow staircase through the same extracted comparator, and hold CNY's figures against second calculations on its extracted netlist. It then reruns the energy study, which must reproduce the committed table and plot in doc/, and prints one verdict per configuration. The last line of a `signoff run` is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names every row, cell and fault of the specification that is not built yet. `.ci/run` installs what the run needs, calls `make` and `make test`, and prints the pending list.

`make pictures` redraws the layout pictures of `doc/library.md`, `doc/comparator.md` and `doc/cny.md`, doc/array_area.tcl (run in Magic, as its first lines say) prints the area table of the two routing modes of `cap_array`, and `make energy-doc` rewrites the energy study's table and plot. The crossing corners run outside CI, one bench and corner at a time, with `signoff sim signoff/primitives_crossings.toml BENCH --corner NAME` or `signoff sim signoff/sar_adc_crossings.toml BENCH --corner NAME` for the comparator and CNY. `tclsh benches/cny_older_models.tcl` reruns CNY's 20 Monte Carlo samples under the kit's older ngspice model set (doc/cny.md).

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches against the specification) |
| Magic | layout generation, extraction, the layout tests (tcltest runs inside Magic) |
| Netgen | LVS, called by `signoff` |
| xschem | schematics and their netlists |
| KLayout (Python module) | the kit's DRC deck, called by `signoff`, and the layout pictures |
| ngspice | benches, called by `signoff` and by the bench tests |
| tclsh with tcllib | the behavioural model, the measurement code and their tests |
| GNU make | the build |

The sky130A kit must be installed under `$PDK_ROOT`. Every package that the architecture names (tcllib's `math::fourier`, Yosys, OpenROAD) is served on this machine, so no substitute is used.

## Layout

| folder | holds |
|---|---|
| lib/matched | the layout library |
| layout | one Magic Tcl script per sign-off cell |
| xschem | the schematics of the sign-off cells |
| model | the behavioural model and the measurement code (Tcl, tclsh with tcllib) |
| benches | the ngspice benches of the primitives, the comparator and CNY, their post scripts (benches/comparator.tcl, benches/cny.tcl, with the waveform reader benches/waveform.tcl), the hand checks (benches/handcheck.tcl) and the older-model study of CNY |
| signoff | configurations, the locked limits and the pending list |
| doc | library manual, comparator and CNY notes, energy study, measurement code, design review table, layout pictures |
| tests | unit tests (layout tests in tests/, model tests in tests/model, bench tests in tests/bench); cases (our own inputs), fixtures (files from elsewhere), faults (patches) |

The limits files in `signoff/*.limits.toml` are copies of the locked specification and are never edited here.
