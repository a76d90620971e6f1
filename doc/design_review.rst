=====================
Design review table
=====================

This table holds the findings against the plan of the split-threshold SAR ADC and its layout library. Each row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Later work fills in its own rows.

Of the ADC the comparator and CNY are built. The repository holds the sign-off spine, the capacitor primitives (unit_cap, cap_array, guard_ring and nwell_guard_ring), the MOS primitives (nmos_pair, pmos_pair, current_mirror and transmission_gate) with their benches, the comparator and CNY with their benches, and the behavioural model with its measurement code. A "covered by" cell says "not built yet" and names the block and bench that will carry the finding, and where the measurement code already carries part of it, the cell names the unit tests in tests/model.

Findings of the design review
=============================

The findings below come from the design review of the architecture. Each case there was worked with small ngspice decks on the kit's models (ideal capacitors, no extraction) and short numerical models. Every fix is now part of the architecture, and no requirement was eased.

.. list-table:: Table 1. Findings R1 to R11
   :header-rows: 1
   :widths: 4 16 30 7 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - R cannot recharge C_R during tracking.
     - An hvt pfet of 1/0.5 um with its nwell on VDDA charges 1 pF only to 0.27 V instead of 1.2 V in 3.4 us at ff_cold, and it ends 0.55 V short at tt with L 1 um. The hvt choice rested on leakage at Vgs = 0, but an open R has its gate at VDDA and leaks about 15 pA.
     - serious
     - R is one pfet_01v8 at L 0.15 um with its nwell on VREF and its gate at 0 V or VDDA.
     - R in cny is pfet_01v8 W 0.42 um, L 0.15 um, its nwell on VREF. After 3.4 us of tracking from one LSB, c_r_level_lsb reads 0.083, 0.070 and 0.094 LSB at tt, ss_hot and ff_cold (``signoff run signoff/sar_adc.toml``, commit 991d10b) and 0.054 at ss_cold (``signoff sim signoff/sar_adc_crossings.toml cny --corner ss_cold``), so C_R is fully charged and what remains is R's own turn-off step (doc/cny.md).
   * - R2
     - Minimum S_Y and G do not settle.
     - At ss_hot a 0.42/0.15 um S_Y leaves V_G 12 LSB low after 30 ns and 69 LSB low after a 15 ns half clock. A minimum G leaves 0.4 mV on C_G, and a half-size dummy of a 0.42 um device cannot be drawn.
     - serious
     - S_Y at W 2 um and G at 1 um or more, each with a same-size dummy. Non-overlap comes from gaps of a few ns instead of half clocks, and the closure windows are stated in the phase table.
     - In cny S_Y is W 3 um with dummies of 1.5 um on each node, so that the dummies equal S_Y's width and each takes the half of its charge that its node gets. G is W 2 um with a 1 um dummy on VG, because G opens with both its sides at 0 V and leaves half its charge on VG. settle_lsb reads at most 0.0096 LSB (ss_hot) against 0.02, and 0.0002 at ss_cold, with gaps of 2 ns and A opening 12 ns before S_Y closes (doc/cny.md).
   * - R3
     - The FFT sine overdrives the converter.
     - Full scale is a·V_REF with a between 0.98 and 0.995, but the sine reached V_REF − 1 LSB. An ideal quantiser at a = 0.995 gives an ENOB of 8.47 on 32 points.
     - serious
     - The sine is centred at V_REF/2 with an amplitude of 0.566 V (−0.5 dBFS of V_REF/2), as stated in the datasheet.
     - not built yet; the fft bench of sar_adc
   * - R4
     - A plain transmission gate cannot serve as the sampling switch.
     - A W 10 um gate of nfet_01v8 and pfet_01v8 at ss, 1.62 V and −40 C shows 101 kOhm at 0.9 V input. At ss_hot a 9 um gate alone limits ENOB to 8.5 through signal-dependent tracking error.
     - serious
     - A bootstrapped nMOS sampling switch after Section V of "A SAR ADC with an Efficient Threshold Voltage Generation". The transmission_gate primitive keeps its row with lvt devices (1.7 kOhm at W 10 um, ss_cold).
     - The transmission_gate instance is drawn with nfet_01v8_lvt and pfet_01v8_lvt at L 0.35 um and W 10 um each (4 fingers of 2.5 um, layout/transmission_gate.tcl), and passes drc, lvs and pex in ``signoff run signoff/primitives.toml``. Its switch_resistance bench reads at most 1234 Ohm at ss_hot in that run and 1916 Ohm at ss_cold (0.9 V input) in ``signoff sim signoff/primitives_crossings.toml switch_resistance --corner ss_cold``, both at commit 5af5505, against the 2500 Ohm limit. Not built yet: the sampling switch block bench (tracking error, ss_hot and ss_cold).
   * - R5
     - The all-ones linearity conversion breaks under comparator offset.
     - VIN = V_REF − 0.5 LSB leaves 6.6 mV of margin on the last decisions, while a small pMOS pair has 7.5 to 15 mV of offset sigma. About one sample in five resolves a late bit to 0, the step is not measured and the run voids.
     - serious
     - VIN = V_REF + 60 mV, and a missing step prints an out-of-limit figure instead of voiding the run.
     - The measurement code: ``model/linearity.tcl converter`` names the bit and prints every figure at 1024 LSB when a weight or a level is written ``missing``, and exits without error so that the run fails its rows (tests linearity-missing-weight and linearity-missing-level). The linearity bench, with VIN = V_REF + 60 mV, is not built yet.
   * - R6
     - The C_G fault tests the ratio, and a deep cut crashes the bench.
     - Cutting C_G alone fails halving through the ratio of C_R to C_G and not through C_P. A cut to 10 Cu gives the code 1001111111 and voids the run, which catches nothing.
     - serious
     - The patch cuts C_R and C_G together to 25 Cu each, in schematic and layout, so that only C_P spoils the halving (about 4.6 LSB).
     - not built yet; the cg_shrink fault of sar_adc
   * - R7
     - Kickback lands on unequal loads, and A may open at the firing edge.
     - With A open, V− floats on 15 fF and is kicked by 160 mV. With A closed the differential kick still changes by 0.35 LSB between bit 1 and bit 10. The second comparator of the linearity bench had no real loads.
     - serious
     - A stays closed from the start of Comparison until the latch has decided. The second comparator of the linearity bench carries 1 pF and 10.3 pF and the real clock.
     - The comparator bench (benches/comparator.sp) keeps A closed from the start of Comparison until CLK falls, loads INP with 22.1 pF and INN with 2.16 pF of kit MIM units behind A, and clocks the extracted comparator as the ADC does, so the kickback lies inside every offset it finds. In ``signoff run signoff/sar_adc.toml`` at commit f0f864c the offset moves by at most 0.116 mV over common modes of 0 to 0.6 V (ss_hot). The linearity bench's second comparator is not built yet.
   * - R8
     - The halving budget does not close under Monte Carlo.
     - The mismatch of C_R to C_G is 0.077 LSB sigma at bits 1 and 2, and switch charge adds about 0.10 LSB at tt. With 20 samples that must all hold, a fixed seed set fails about 40 % of the time. A MIM trim moves with the cap corners while C_P does not (0.33 LSB at ss_hot).
     - serious
     - Same-size complementary dummies on A and G, a trim of metal capacitance, and a halving budget of at most 0.08 LSB of deterministic error at tt.
     - A's same-size complementary dummy sits on VM, and VM is held by a small switch while A opens, so the charge of A and its dummy cancels except for a part linear in the level. halving_block_lsb reads 0.055 LSB at tt against 0.06, and every one of 20 samples at tt (at most 0.137) and at ss_hot (at most 0.210) holds 0.22 LSB (``signoff run signoff/sar_adc.toml``, commit 991d10b). The deterministic row of 0.09 LSB is missed at ss_hot (0.139) and ff_cold (0.298) and stays on the pending list (doc/cny.md). The linearity bench's halving_mc row is not built yet.
   * - R9
     - CI cannot end within 60 minutes.
     - One fft corner is a 27-minute transient after 30 minutes of serial build and extraction. The re-extraction and runs of the faults were not counted, and on 2 cores the run takes about 120 minutes.
     - serious
     - The fft capture runs as four chunks of eight conversions side by side, each after one warm-up conversion. The budget counts the faults, and the per-conversion cost on the extracted ADC at ss_hot is measured before the top layout against a target of 20 s.
     - The measurement code: ``model/spectrum.tcl`` joins the chunks of a capture in time order and refuses a gap, an overlap, a short record and a chunk without its warm-up conversion (tests spectrum-chunks-joined, spectrum-chunks-gap, spectrum-chunks-short, spectrum-chunks-overlap, spectrum-chunk-no-warmup, spectrum-chunk-warmup-late and spectrum-chunk-warmup-index). The fft bench that writes the chunks is not built yet, and the per-conversion cost will be measured on the SAR logic, which is not built yet either.
   * - R10
     - A 32-point record estimates ENOB only to about ±0.2 bit.
     - With noise-like error a design at 8.5 bits passes a quarter of the time.
     - moderate
     - The design aims at an ENOB of 9.3 or more in CI, and the 256-point capture runs at every corner before a release.
     - not built yet; the 256-point fft run of the datasheet
   * - R11
     - Magic's device generator draws its own tap ring by default.
     - With that ring in place the guard-ring fault would still pass DRC.
     - moderate
     - device_pair calls the generator with guard 0 and draws the ring itself.
     - device_pair, current_mirror and transmission_gate call Magic's generator one finger at a time with guard 0 (lib/matched/mos.tcl) and draw their rings with draw_guard_ring. In tests/mos.test the pair drawn with -guard 0 breaks Magic's tap rules (LU.2 for the n pair, LU.3 and nwell.4 for the p pair). The [[fault]] guard_ring_removed (tests/faults/guard_ring_removed.patch) draws nmos_pair and pmos_pair with -guard 0, and ``signoff run signoff/primitives.toml`` at commit 5af5505 catches it by LU.2 on nmos_pair.

Cases from a second reading
===========================

The design review left the comparator offset against common mode open, because the plan gives no comparator sizes. The four cases below come from a second reading of the plan, with no simulation behind them. Each one states a rule for the block that will carry it and names its row in the pending list.

.. list-table:: Table 2. Cases S1 to S4
   :header-rows: 1
   :widths: 4 16 38 28 14

   * - id
     - case
     - why it holds for the plan
     - rule for the block
     - status
   * - S1
     - The comparator offset moves with common mode.
     - The 511-to-512 transition compares a threshold decided at V− = 0.6 V (bit 1) with one decided near 0 V (bit 10), and 0.75 LSB is only 0.88 mV. With a clocked tail the overdrive of the pMOS pair grows by a few hundred mV as both inputs fall. A growth of 0.4 V with 1 % current-factor mismatch moves the offset by about 2 mV (1.7 LSB). The symmetric comparator shows almost none of this without mismatch, so it would first appear in dnl_mc of the finished ADC.
     - A constant-current tail for the input pair. The comparator bench runs Monte Carlo on offset(0.6 V) minus offset(0 V) and holds its spread to a stated share of 0.88 mV.
     - The comparator's Monte Carlo row bounds the offset at 0.6 V less the offset at 0 V, since the span over six common modes from 0 to 0.6 V holds it. In 20 samples at tt (``signoff run signoff/sar_adc.toml``, commit f0f864c) the span lies between 0.036 and 0.109 mV against 0.29 mV. The pair's nwell is on its common source and the standing current holds the reset level at one source-gate voltage above the inputs, so the pair's operating point does not move with the common mode (doc/comparator.md).
   * - S2
     - Nothing brings the logic to Track after power-up or an early fall of CONV.
     - There is no reset port, the switch controls come from flip-flops, and CLK may stop while CONV is low. After power-up R may stay open (C_R never charged), or R, S_Y and G may all be closed (VREF shorted to ground). A conversion cut short by a falling CONV leaves CNX and CNY in a mid-conversion state.
     - CONV low asynchronously forces the sequencer and all switch controls to Track and keeps a finished D and DONE. CONV falling before DONE aborts the conversion and leaves DONE low. A bench starts from an arbitrary state.
     - not built yet; the SAR logic (pending row ``brief:bench:sar_logic_track_on_conv_low``)
   * - S3
     - CONV is asynchronous to a free-running CLK.
     - At 220 kS/s and 32 MHz a sample period holds 145.45 clock cycles. The CONV edge therefore walks through all clock phases and sooner or later lands in the setup window of the sequencer.
     - The sequencer starts through a two-flop synchroniser, while S_P stays directly on CONV because the bits need 29 of the 32 cycles. The start is simulated with CLK free-running at several phases.
     - not built yet; the SAR logic (pending row ``brief:bench:sar_logic_conv_synchroniser``)
   * - S4
     - The bootstrapped switch loses its boost during long tracking.
     - Tracking has a minimum of 3.4 us and no maximum. The boost capacitor recharges only during a conversion, and with 1 pF and 10 pA of leakage at 125 C the boost falls by 10 mV per ms.
     - A maximum tracking time, tested at the hot corners, and one discarded conversion after power-up or after any longer tracking. Both are stated in the port table and the datasheet.
     - not built yet; the sampling switch (pending row ``brief:bench:sampling_switch_max_tracking``)

Findings on the comparator
==========================

The findings below come from the later reviews and probes of the plan that bear on the comparator. The comparator bench (benches/comparator.sp, doc/comparator.md) now runs the extracted cell with the ADC's clock and with C_G through A and its dummy on INN, and each row says what it shows. The figures come from ``signoff run signoff/sar_adc.toml`` at commit f0f864c (tt, ss_hot, ff_cold and 20 samples at tt) and from ``signoff sim signoff/sar_adc_crossings.toml comparator --corner NAME --samples 0`` on the same layout.

.. list-table:: Table 3. Findings on the comparator
   :header-rows: 1
   :widths: 4 16 30 7 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The DNL budget at the mid-code carries did not close.
     - An offset span of 0.26 LSB nominal and 0.38 LSB in a sample, a kickback change of 0.35 LSB, halving at bit 1 and CNX mismatch add to more than 0.75 LSB.
     - serious
     - A DNL budget, in which the comparator's span with the real loads and clock, kickback included, takes 0.25 LSB (0.29 mV) in every sample; Cu of 4.5 um.
     - The rows comparator_offset_span (0.2 mV) and comparator_offset_span_mc (0.29 mV in each of 20 samples) hold: 0.060, 0.116 and 0.107 mV at tt, ss_hot and ff_cold, at most 0.109 mV over the samples. They hold for the comparator alone, without VM's other devices in CNY (doc/comparator.md, Bench). The DNL rows themselves wait for the linearity bench.
   * - R16
     - A pMOS input pair cannot conduct at the slow, cold crossing.
     - At ss, 1.62 V, −40 C and 0.6 V on the gates a pfet_01v8 of L 0.25 um or more carries under 1 uA with its source at VDDA.
     - serious
     - The tail's drop at ss_cold is the sizing rule (later a regular pair, R27).
     - Confirmed on the extracted comparator. At ss_cold its common source rises to 1.582 V, the tail keeps 38 mV, and no decision is made at 0.6 V within the 15.6 ns that CLK is high. The rows stay pending at that crossing (``sar_adc_crossings:spec:comparator_offset_span`` and ``comparator_decision``), with three designs tried (doc/comparator.md). The other crossings hold.
   * - R25
     - The offset follows the common mode by millivolts.
     - An lvt pair with a clocked tail: 15.3 mV of span at tt, because the integrating nodes never reach the latch's threshold at low common mode and the stage's gain falls below one.
     - serious
     - A biased tail fed from IBIAS through the library's mirror, nfet_01v8_lvt latch inputs, A sized between kickback and channel charge, the bench with A and C_G as in the ADC.
     - The tail is a 1:3 pfet mirror (``matched::current_mirror -type p``) from IBIAS, the latch inputs are nfet_01v8_lvt of W 8 um, and A is W 8 um in the bench. A at W 4 um gave up to 0.12 mV more span at the hot corners in a schematic probe. The span holds at every corner but ss_cold (R16).
   * - R27
     - R25's fix did not hold in Monte Carlo, and the pair's threshold is bounded on both sides.
     - An lvt pair passed ±30 mV of offset at 0.15 V and below; a regular pair at L 0.35 um was starved at ss_cold, at L 0.15 um it spread 0.17 to 1.0 mV.
     - serious
     - A pfet_01v8 pair near L 0.25 um with its nwell on its common source; the threshold window is the sizing rule.
     - The pair is pfet_01v8 at L 0.26 um (the library's least) and W 10 um, its nwell on CS through ``matched::device_pair -body CS``. The bench prints the window at every corner: CS stands 110 to 366 mV above the integrating nodes at 0 V when the latch takes over (least at ss_hot), and VDDA 341 to 432 mV above CS at 0.6 V, except at ss_cold (R16).
   * - R31
     - The comparator's input gate is most of C_P, and its charge depends on the level.
     - A W 40 um pair shared with 2.16 pF gave 28 to 36 fF of C_P, level 2 against level 1 off by 0.12 to 0.27 LSB.
     - serious
     - A W 10 um pair; the balance on INP follows the gate.
     - c_in_ff, the charge that INN draws from C_G when A closes over the level, reads 18.4, 7.9, −14.4 and −60.9 fF at 0.6, 0.3, 0.15 and 0.075 V (tt). By hand from the first two, C_P is about 29 fF with A and its dummy, plus a fixed charge of about 6.3 fC that VM keeps from A's opening. The balance on INP belongs to CNX and is not built yet. In CNY, VM also carries the switch that holds it, A's dummy and 55 um of p+ that makes the charge drawn from C_G linear in the level, and gain_y reads 0.948 at tt, 0.951 at ss_hot and 0.944 at ff_cold, a C_P near 120 fF (doc/cny.md).
   * - R36
     - The probe's tail never switched off, and a switched mirror gate cannot switch on in time.
     - With the gate switched from 2 uA no decision came in 15.5 ns.
     - serious
     - The mirror's gate stays biased and a clocked pMOS in series carries the tail.
     - The switch MSW sits between VDDA and the tail's source, with the gate on IBIAS held by 0.5 pF of pfet gate. With the switch on the drain side a probe read 0.05 to 0.23 mV of span, on the source side 0.01 to 0.04 mV. decision_ns holds at 9.50 ns (ff_cold) against 12. The CNY bench clocks the same extracted comparator with V+ 20 mV above and below its levels in turn, and it decides every cycle at every corner and crossing. energy_fj reads 1178 to 1314 fJ a bit cycle against the stretch row of 300 fJ, of which the bias branch and the standing current draw 844 fJ at 1.8 V; the row is listed as unmet.
   * - R37
     - With the tail off in reset the common source floats at a level set by the previous decision.
     - CS between 0.63 and 1.21 V moved the CNY levels by up to 0.78 LSB.
     - serious
     - Hold the common source and the nwell at one fixed voltage through reset.
     - A fixed voltage moves the offset with the common mode (1.56 mV of span with 0.55 V held in a probe, because CS then steps at the CLK edge by an amount that depends on the common mode), so a standing 3 uA into CS holds it one source-gate voltage above the lower input instead. After a decision at 0.6 V and one at 0 V, c_in_ff agrees within 0.02 fF at 0.6 and 0.3 V and within 2.4 fF at 0.15 and 0.075 V (0.18 fC, about 0.08 LSB on C_G at ff_cold). In the CNY bench, whose decisions alternate, CS is still rising with its 3 uA when CLK fires at the high levels, and at ff_cold level 2 stands 0.15 to 0.25 LSB above its neighbours (doc/cny.md).
   * - R40
     - The comparator's gate on VM still moves the CNY levels with a fixed reset voltage, whose best value differs by corner.
     - 0 V gave +0.16 to +0.25 LSB, 0.55 V 0.022 to 0.093 LSB, 0.9 V −0.16 to −0.27 LSB.
     - serious
     - The reset voltage is a design choice that the CNY bench judges; the ways out include one that follows the pair's threshold.
     - The reset level of CS follows the pair's threshold and the inputs. The CNY bench judges what it leaves in the levels. With the extracted comparator, the levels hold 0.055 LSB at tt but 0.139 at ss_hot and 0.298 at ff_cold. The largest term at the fast corners is the time CS needs to follow the level through its 3 uA: a schematic probe with the keep-alive devices three times wider took level 2 at ff_cold from 0.22 to −0.04 LSB. That change is the comparator's and is not made (pending row ``sar_adc:spec:cny_halving``).


Findings on CNY
===============

The findings below bear on CNY. The CNY bench (benches/cny.sp, doc/cny.md) now runs the extracted cny with the extracted comparator on VM, and each row says what it shows. The figures come from ``signoff run signoff/sar_adc.toml -v`` at commit 991d10b (tt, ss_hot, ff_cold and 20 samples at tt and at ss_hot) and from ``signoff sim signoff/sar_adc_crossings.toml cny --corner NAME --samples 0`` on the same layout. Findings R22 to R24 were made against a ratio trim that was dropped (R20), so their rows say what took the trim's place.

.. list-table:: Table 4. Findings on CNY
   :header-rows: 1
   :widths: 4 16 30 7 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - Sign-off simulates another MIM model than the one R12 was probed with.
     - The combined set gives 0.47 % um of mismatch against 2.8 % um in the older ngspice set, 0.020 % against 0.112 % sigma between two 50-unit banks.
     - serious
     - The design basis is the combined set. The ratio trim is dropped and Cu stays at 4.5 um.
     - cny has no trim. In 20 samples at tt halving_block_lsb lies between 0.057 and 0.137 LSB, at ss_hot between 0.073 and 0.210, all under 0.22. The same 20 seeds under the older set (``tclsh benches/cny_older_models.tcl``) give 0.079 to 0.498 LSB with 13 samples over 0.22, so the block would not hold there (doc/cny.md).
   * - R21
     - The block's halving figure was blind to level 1 and to R's step.
     - Measured against V−(1)/2^(i−1), a code two steps off passed, and the C_R level was read while R was still closed.
     - serious
     - halving_block_lsb compares every level from i = 1 with gain_y·V_REF/2^i, with gain_y = V−(1)/V(VG) in the first cycle, and c_r_level_lsb is signed and read just before S_Y first closes.
     - benches/cny.tcl reads both so. tests/bench/cny.test moves level 1 and checks that gain_y moves with it and that the worst level becomes 2, and tests/bench/cny_checks.test works halving_block_lsb by hand from the printed levels (0.05549 against 0.05546 LSB at tt).
   * - R22
     - A step table taken at tt picks the wrong trim code at the cap corners.
     - C_G moves by ×1.161 and ×0.854 over the cap corners while finger capacitors do not.
     - serious
     - The trim is dropped (R20). The junction imbalance it would have cancelled is removed by twins on both nodes.
     - No trim. Every diffusion on VR and VG has a twin on the other node, and the only fixed capacitor, CF on VR, stands in for the channel of G's dummy, which is part of C_PG at every cap corner. The level errors at ss_hot (cap high) and ff_cold (cap low) are in doc/cny.md.
   * - R23
     - The trim's step window breaks the residue allowance.
     - Half of a 0.09 % step leaves 0.115 LSB.
     - moderate
     - The trim is dropped (R20).
     - No trim, so no step.
   * - R24
     - The trim range was centred on the wrong code.
     - VG carried 4.2 fF more junction than VR.
     - moderate
     - The trim is dropped (R20). The 4.2 fF is the C_PR against C_PG term, fixed by twins.
     - With twins on both nodes the first level, which holds the whole of C_PR against C_PG, reads −0.04 LSB at tt, −0.11 at ss_hot and +0.07 at ff_cold.
   * - R29
     - Twins equalise C_PR and C_PG only at equal voltages.
     - At each sharing VR starts high and VG at 0 V, and the n+ junctions pulled the first level 0.14 to 0.17 LSB low. R's turn-off step was twice the plan's figure.
     - serious
     - A fixed metal capacitor on VR, sized on the extracted cell, and R's step counted in the budget.
     - p+ in an nwell on VREF on both nodes (R34) and CF on VR, both sized on the extracted cell at tt. The first level reads −0.04, −0.11 and +0.07 LSB at tt, ss_hot and ff_cold. R's step is inside c_r_level_lsb, 0.070 to 0.094 LSB at the three corners.
   * - R30
     - A capacitance between VR and VG spoils every level from the second on.
     - 0.118 LSB a femtofarad.
     - serious
     - Interleave by whole rows, VSS shields between the two wirings, and the extracted VR–VG capacitance held to 0.3 fF.
     - matched::plate_array interleaves by whole rows with a met4 shield on VSS in every row gap, and cny's node wiring runs apart behind VSS lines. vr_vg_coupling_ff reads 0.129 fF. With 5 fF added between VR and VG the bench moves level 2 on C_G by −0.457 LSB against 0.535 LSB by hand (tests/bench/cny_checks.test).
   * - R32
     - The halving budget's Monte Carlo arithmetic held 20 samples with 0.81, not 0.98.
     - 0.20 LSB less 0.08 of deterministic error left 2.31 sigma.
     - serious
     - 0.06 LSB at tt, 0.22 LSB in every sample.
     - The rows cny_halving_tt (0.06) and cny_halving_mc (0.22, 20 samples) are in signoff/sar_adc.toml. Both hold, with 0.055 LSB at tt and at most 0.210 LSB over 40 samples.
   * - R33
     - A conversion has a floor of about 58 s at ss, and the CI budget left out the SAR logic bench.
     - About 283 core-minutes of simulation against 240.
     - serious
     - Step growth, CLK stopped in tracking, steady state by initial conditions.
     - The CNY bench starts VR at one LSB by an initial condition, lets the step grow to 1 ns, and runs tracking and ten bit cycles of the extracted cny and comparator. In ``signoff run signoff/sar_adc.toml -v`` at commit 991d10b the spec group, the benches of the comparator and CNY with their 23 and 43 runs, took 220 s on 8 cores.
   * - R34
     - The fixes of R29 and R32 held at tt but not over the corners.
     - A metal trim left 0.05 to 0.11 LSB at the other corners, and an off copy of G on VR leaked at 125 C.
     - serious
     - p+ on VREF on both nodes and shorted twins. 0.06 LSB at tt and 0.15 at the corners (later 0.09, R38).
     - MPR and MPG (2 × 5.5 um each) and shorted twins. In a DC probe an off nfet of W 8 um at 125 C and 0.6 V leaks 0.85 nA at ff_hot_low, 0.03 LSB over a bit cycle on C_G, so the twins are shorted as the fix asks, although leakage alone would not spoil the levels. The block holds 0.055 LSB at tt, and the corners miss 0.09 (R38).
   * - R35
     - Channel-free p+ works only as a shorted pfet dummy.
     - Bare p+ extracts to no junction, and the p+ diode model is noisy.
     - serious
     - Shorted pfet_01v8 dummies with the gate on VDDA and the body on VREF, in the schematic for LVS.
     - MPR, MPG and MPM are drawn so and extract as pfet_01v8. signoff's LVS drops shorted dummies, so tests/cny.test holds the count of MPM in the layout to the schematic's.
   * - R38
     - Splitting the budget into 0.06 at tt and 0.15 elsewhere lets parts fail at the corners.
     - At ss_hot 0.15 LSB of deterministic error leaves 1.35 sigma.
     - serious
     - 0.09 LSB at every corner, and the Monte Carlo row at ss_hot as well as at tt.
     - The rows are so. The deterministic row is missed at ss_hot (0.139 LSB), ff_cold (0.298) and all four crossings (0.116 to 0.228), and stays on the pending list. The Monte Carlo row at ss_hot holds (at most 0.210).
   * - R39
     - The C_R level row could not be met with the plan's R.
     - R's step is 0.079 to 0.121 LSB against a row of 0.05.
     - minor
     - The row is 0.15 LSB.
     - c_r_level_lsb reads 0.054 to 0.110 LSB over the three corners and four crossings. tests/bench/cny_checks.test holds it against R's drain charge from the kit model plus the drawn R_B to VR capacitance, 0.081 against 0.083 LSB at tt.

Keeping the table
=================

The table grows with the design. Each later issue that builds a block fills in the "covered by" cell (or the status cell) of its findings with the test or run that now covers them. A finding that a run shows to be wrong keeps its row, and the cell names the run that showed it.
