=====================
Design review table
=====================

This table holds the findings against the plan of the split-threshold SAR ADC and its layout library. Each row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Later work fills in its own rows.

Nothing of the ADC is built yet. The repository holds the sign-off spine, the capacitor primitives (unit_cap, cap_array, guard_ring and nwell_guard_ring), the MOS primitives (nmos_pair, pmos_pair, current_mirror and transmission_gate) with their benches, and the behavioural model with its measurement code. A "covered by" cell says "not built yet" and names the block and bench that will carry the finding, and where the measurement code already carries part of it, the cell names the unit tests in tests/model.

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
     - not built yet; the CNY block bench (C_R level at the end of tracking, ss_cold and ff_cold)
   * - R2
     - Minimum S_Y and G do not settle.
     - At ss_hot a 0.42/0.15 um S_Y leaves V_G 12 LSB low after 30 ns and 69 LSB low after a 15 ns half clock. A minimum G leaves 0.4 mV on C_G, and a half-size dummy of a 0.42 um device cannot be drawn.
     - serious
     - S_Y at W 2 um and G at 1 um or more, each with a same-size dummy. Non-overlap comes from gaps of a few ns instead of half clocks, and the closure windows are stated in the phase table.
     - not built yet; the CNY block bench (settling and injection, ss_hot and ss_cold)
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
     - not built yet; the comparator block bench (kickback at 0.6 V and 0 V common mode)
   * - R8
     - The halving budget does not close under Monte Carlo.
     - The mismatch of C_R to C_G is 0.077 LSB sigma at bits 1 and 2, and switch charge adds about 0.10 LSB at tt. With 20 samples that must all hold, a fixed seed set fails about 40 % of the time. A MIM trim moves with the cap corners while C_P does not (0.33 LSB at ss_hot).
     - serious
     - Same-size complementary dummies on A and G, a trim of metal capacitance, and a halving budget of at most 0.08 LSB of deterministic error at tt.
     - not built yet; the CNY block bench and the halving_mc row of the linearity bench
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
     - not built yet; the comparator (pending row ``brief:bench:comparator_offset_cm``)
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

Keeping the table
=================

The table grows with the design. Each later issue that builds a block fills in the "covered by" cell (or the status cell) of its findings with the test or run that now covers them. A finding that a run shows to be wrong keeps its row, and the cell names the run that showed it.
