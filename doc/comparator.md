# Comparator

The comparator compares V+ on the CNX top plate with V− on VM. It is a two-stage dynamic latch after "Design of an Ultra-Low Power 10-Bit Successive Approximation ADC", section Comparator: an integrating first stage on a pfet_01v8 pair, and a latch driven by the integrating nodes. It fires on the rising edge of CLK and resets while CLK is low. In the ADC, CLK is high in the second half of each Comparison phase, so the comparator decides once per bit cycle of 93.75 ns and is in reset for the rest of it.

![comparator](comparator.png)

## Ports

| port | direction | function |
|---|---|---|
| INP | analog in | V+, the CNX top plate (22.1 pF in the ADC) |
| INN | analog in | V−, VM, reached from C_G (2.16 pF) through A |
| CLK | digital in | high to decide, low to reset |
| OUTP | digital out | low in reset, rises when INP is above INN |
| OUTN | digital out | low in reset, rises when INN is above INP |
| IBIAS | analog in | about 2 uA sunk by the host from the bias diode |
| VDDA | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Circuit

The input pair (MINP, MINN) integrates onto DP and DN, which the reset switches MRP and MRN hold at VSS while CLK is low. Its nwell is tied to its common source CS, so that its threshold does not move with the common mode. The tail MTAIL is a 1:3 output of the bias diode MBIAS and carries 6 uA. Its gate stays on IBIAS at all times, and MSW, a clocked switch between VDDA and the tail's source X, turns it on only while CLK is high. With the switch on the source side, nothing charged to VDDA is dumped into CS when the tail turns on.

While CLK is low, MKEEP, a second output of the bias diode, feeds 3 uA into CS. That current flows through whichever input device has the lower gate into its held drain, so CS sits one source-gate voltage above the lower input. The reset level of CS therefore follows the inputs and the pair's own threshold, and after a decision, when CS and both integrating nodes have risen to VDDA, it returns to the same level whatever the decision was. MDEC, 0.5 pF of pfet gate on IBIAS, holds the bias node when X switches.

The latch is the second stage. The lvt pair MLP and MLN has its gates on DP and DN and its drains on SP and SN, below the cross-coupled inverters MXNP, MXNN, MXPP and MXPN. While CLK is low, MSLP, MSLN, MSSP and MSSN hold LP, LN, SP and SN at VDDA. When CLK rises, the integrating nodes rise from 0 V, the side that rises faster pulls its latch node down first, and the latch regenerates. The inverters MONP/MONN and MOPP/MOPN drive OUTN from LP and OUTP from LN. MCKP and MCKN make CLKB for the tail switch and the integrating nodes' reset.

| device | type | W / L (um) | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|
| MINP, MINN | pfet_01v8 | 10 / 0.26 | 4 | DP, DN | INP, INN | CS | CS |
| MBIAS | pfet_01v8 | 4 / 0.5 | 4 | IBIAS | IBIAS | VDDA | VDDA |
| MTAIL | pfet_01v8 | 12 / 0.5 | 12 | CS | IBIAS | X | VDDA |
| MKEEP | pfet_01v8 | 6 / 0.5 | 2 | CS | IBIAS | VDDA | VDDA |
| MSW | pfet_01v8 | 2 / 0.15 | 2 | X | CLKB | VDDA | VDDA |
| MDEC | pfet_01v8 | 10 / 6 | 2 | VDDA | IBIAS | VDDA | VDDA |
| MRP, MRN | nfet_01v8 | 0.5 / 0.15 | 1 | DP, DN | CLKB | VSS | VSS |
| MLP, MLN | nfet_01v8_lvt | 8 / 0.26 | 8 | SP, SN | DP, DN | VSS | VSS |
| MXNP, MXNN | nfet_01v8 | 1 / 0.15 | 1 | LP, LN | LN, LP | SP, SN | VSS |
| MXPP, MXPN | pfet_01v8 | 1 / 0.15 | 1 | LP, LN | LN, LP | VDDA | VDDA |
| MSLP, MSLN | pfet_01v8 | 1 / 0.15 | 1 | LP, LN | CLK | VDDA | VDDA |
| MSSP, MSSN | pfet_01v8 | 1 / 0.15 | 1 | SP, SN | CLK | VDDA | VDDA |
| MONP, MOPP | pfet_01v8 | 1 / 0.15 | 1 | OUTN, OUTP | LP, LN | VDDA | VDDA |
| MONN, MOPN | nfet_01v8 | 0.5 / 0.15 | 1 | OUTN, OUTP | LP, LN | VSS | VSS |
| MCKP | pfet_01v8 | 1 / 0.15 | 1 | CLKB | CLK | VDDA | VDDA |
| MCKN | nfet_01v8 | 1 / 0.15 | 1 | CLKB | CLK | VSS | VSS |

Where a row names two devices, the first takes the first net of each pair and the second the second.

The standing currents are the 2 uA of the bias branch and the 3 uA into CS. At 1.8 V they draw 9 uW, which the analog power row counts.

## The threshold window

Both inputs fall from 0.6 V to 0 V in a conversion. The integrating nodes can rise only to about CS less the saturation voltage of the input devices before the pair leaves saturation, and at 0 V common mode CS is just the pair's source-gate voltage, so that voltage must exceed the level at which the latch takes over by a margin. At 0.6 V common mode, CS sits 0.6 V higher and the tail and its switch must still have room below VDDA. The pair's threshold is therefore bounded on both sides. The rule is checked at every corner on the extracted comparator by two figures of the bench, read when the first output leaves its reset level:

- headroom_mv, at 0 V common mode: CS above the integrating nodes' common level. A pMOS in weak or moderate inversion stays saturated above about 100 mV.
- tail_mv, at 0.6 V common mode: VDDA above CS, which the tail mirror and its switch have. They need about 100 mV to carry their current.

| corner | headroom_mv at 0 V | tail_mv at 0.6 V |
|---|---|---|
| tt | 260.0 | 356.2 |
| ss_hot | 110.1 | 341.4 |
| ff_cold | 366.2 | 432.1 |
| ff_hot_low | 136.6 | 405.8 |
| ss_fast_passives | 111.2 | 342.9 |
| ff_slow_passives | 365.0 | 431.0 |
| ss_cold | no decision (see below) | 38, 10 ns after the edge |

The hot corners set the headroom margin (about 10 mV over the 100 mV of saturation at ss_hot and ss_fast_passives), and ss_cold breaks the other side. A gate shorter than 0.26 um would lower the source-gate voltage at ss_cold but lose the headroom at ff_hot_low (0.32 V at 2 uA for L 0.15 um against 0.60 V for L 0.25 um in a DC probe of a W 10 um device), and the library's pair does not draw gates under 0.26 um.

## Layout

The comparator is built by layout/comparator.tcl from the library: `matched::device_pair` for the input pair (pfet, -body CS) and the latch pair (nfet_01v8_lvt), `matched::current_mirror` for the tail (pfet, 1:3, -output_source X), and `matched::device_row` for five rows of single devices, each in a ring drawn by `matched::guard_ring`. The cells are stacked on the input pair's axis, from the top:

| cell | holds | ring |
|---|---|---|
| comparator_decap | MDEC, two fingers | n+ on VDDA |
| comparator_tail | MBIAS and MTAIL | n+ on VDDA |
| comparator_bias | MSW, MKEEP, MCKP | n+ on VDDA |
| comparator_pair | MINP, MINN | n+ on CS |
| comparator_reset | MRP, MCKN, MRN | p+ on VSS |
| comparator_latch | MLP, MLN (flipped upside down) | p+ on VSS |
| comparator_lower | MONN, MXNP, MXNN, MOPN | p+ on VSS |
| comparator_upper | MONP, MSSP, MSLP, MXPP, MXPN, MSLN, MSSN, MOPP | n+ on VDDA |

Every mirrored pair of nets runs on a pair of met3 lines at mirrored x, and CLKB runs on the axis. The diffusion, poly, contacts and taps of the whole cell mirror about x = 0 (tests/comparator.test). The two integrating nodes' lines span the same height, from the pair's top strap to the latch pair's far strap, because the pair's drains leave it on opposite sides. The latch pair is flipped so that each node reaches it over about the same length. INP and INN leave the pair's gate straps in met2 at the left and right sides. In `signoff run signoff/sar_adc.toml` at commit f0f864c the cell passes drc, lvs (25 devices and 8 ports) and pex, with 1341.8 um2 of area and 192.7 fF of wiring capacitance.

The extraction decided the sizes more than the schematic did. Three things were learned on the extracted cell at ss_hot, each by removing or scaling one group of wiring capacitances in the extracted netlist and rerunning the bench:

- CS's capacitance (29 fF of wiring, the largest part the pair's nwell) slows its return to the inputs' level after A closes. With 1 uA into CS a schematic probe went from 0.057 mV of span at tt to 0.44 mV when 30 fF was added on CS, so MKEEP carries 3 uA.
- The latch nodes' wiring made the latch slow against the integration, so that at 0 V common mode the integrating nodes rose too close to CS before the latch took over. The first extracted cell read 0.39 mV of span at ss_hot. Latch inputs of W 8 um instead of 4 um, shorter latch-node tracks, smaller output inverters and smaller reset switches on DP and DN brought it to 0.08 mV with a 4 uA tail.
- That tail left the decision at 11.3 ns at ff_cold. With 6 uA it takes 9.5 ns, and the span at ss_hot is 0.12 mV.

## Reset state

The plan held CS at one fixed voltage through a switch while CLK is low. A schematic probe with the real loads showed that this moves the offset with the common mode. CS then steps at the CLK edge from the fixed voltage to one source-gate voltage above the inputs, a step that is 0.6 V larger at 0.6 V than at 0 V, and the step couples into INN through the pair's gate-source and gate-body capacitance. INN sits on 2.16 pF and INP on 22.1 pF, so the kick does not cancel. In the first probe (a 20 uA tail with its switch between the mirror and CS, A at W 4 um, tt) the offset went from 4.31 mV at 0.6 V to 2.76 mV at 0 V with 0.55 V held, a span of 1.56 mV. Held at 0.3 V the span was 1.85 mV, at 0.9 V 1.00 mV, at 1.2 V 0.51 mV, and with CS floating 0.80 mV. With the standing current, the step at the edge is the difference of two source-gate voltages of the pair, which does not depend on the common mode, and the same probe with 1 uA into CS and a 4 uA tail read 0.14 mV.

The tail's switch was first on the drain side, between the mirror and CS. The mirror's drain then charges to VDDA in reset and is shared into CS at the edge by an amount that depends on CS. That gave spans of 0.05 to 0.23 mV over five corners, and the switch on the source side 0.01 to 0.04 mV (schematic probes, A at W 8 um).

## Bench

benches/comparator.sp runs the extracted comparator at 32 MHz with the ADC's clock, and with C_G through A and its dummy on INN. INP floats on 22.1 pF of kit MIM units (511 of capm 4.5 um) as the CNX top plate does, and the search moves its bottom plate. C_G is 50 units (2.16 pF at tt), and A is an nfet_01v8 of W 8 um and L 0.15 um with a same-size complementary dummy on INN, as in CNY. A is open only during Regeneration, C_G takes the level during Regeneration as S_Y would give it, and G discharges C_G during Reset. IBIAS comes from a 2 uA source. VM's other devices in CNY (MSM, MOV and MPM) are not in this bench, so the offset rows hold for the comparator alone. With the extracted CNY on INN the span fails the 0.2 mV row at ff_cold, in a run that is not among our benches. The post script benches/comparator.tcl reads the waveform that the deck writes and prints the figures.

Cycles 0 to 101 are six blocks of 17 bit cycles, one for each common mode (0.6, 0.3, 0.15, 0.075, 0.02 and 0 V). INP is sampled in cycle 0, and after each decision of cycles 1 to 14 the bottom plate moves by a step that starts at 16 mV and halves every cycle, down while OUTP is high. Cycles 15 and 16 put the input 0.117 mV above and below the threshold found. The last 16 cycles alternate a decision at 0.6 V or 0 V with a closure of A onto a level of 0.6, 0.3, 0.15 or 0.075 V.

| figure | definition |
|---|---|
| offset_mv, resolution_uv | For each common mode, the mid-point between the largest input decided low and the smallest decided high, and their distance. The input is V(INP) − V(INN) 0.3 ns before the CLK edge, so kickback is inside the offset. Decisions that do not bracket one threshold fail the run. |
| offset_span_mv | The largest minus the smallest of the six offsets. |
| decision_ns | From the CLK edge to 90 % of VDDA on the rising output, at 0.117 mV above and below the threshold at 0.6 V and at 0 V, the largest of the four. |
| energy_fj | Energy from VDDA over one bit cycle, the bias branch and the standing current included, averaged over each block's search. The largest block is printed. |
| noise_uv | An estimate, 4 k T (2/3) over gm T, which is the integrated channel noise of both input devices over the signal charge. gm/I is the nodes' differential gain over their common rise half-way through the integration, C one node's capacitance from the tail current and the common slope, and the integration ends when the first output leaves reset. The standing current is not counted in the tail current, so C and gm T come out low and the estimate high. The latch's own noise is not counted. |
| headroom_mv, tail_mv | The threshold window above. |
| c_in_ff | The charge that INN draws from C_G while A closes, up to the CLK edge, over the level C_G held, at 0.6, 0.3, 0.15 and 0.075 V after a decision at 0.6 V and then the same after one at 0 V. |

The product code of the post script has its own tests in tests/bench/comparator.test, on synthetic waveforms worked by hand. tests/bench/comparator_ramp.test holds the search against a second simulation of the same extracted comparator: a staircase of 1 uV a bit cycle at 0.3 V common mode (tests/cases/comparator_ramp.sp), whose first flip must bracket the search's offset within the search's resolution and one step.

## Results

The rows are our own, in signoff/sar_adc.toml, at every corner, and they are the comparator's share of the DNL, INL, halving and ENOB rows: offset_span_mv at most 0.2 mV, and at most 0.29 mV (0.25 LSB) in every one of 20 Monte Carlo samples, decision_ns at most 12 ns, and the stretch rows energy_fj at most 300 fJ and noise_uv at most 350 uV. The figures below come from `signoff run signoff/sar_adc.toml` at commit f0f864c.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| offset_span_mv | 0.060 | 0.116 | 0.107 | 0.2 |
| decision_ns | 9.07 | 8.59 | 9.50 | 12 |
| energy_fj | 1241 | 1178 | 1314 | 300 (stretch) |
| noise_uv | 319 | 408 | 250 | 350 (stretch) |

Over the 20 Monte Carlo samples at tt the span lies between 0.036 and 0.109 mV against 0.29 mV, the offset itself between −13.2 and 11.1 mV (4.94 mV sigma, mostly the pair's threshold mismatch), and the decision time between 8.54 and 10.43 ns.

The stretch rows are missed. The bias branch and the standing current into CS draw 844 fJ of every bit cycle at 1.8 V by themselves, because the energy is counted over the whole 93.75 ns. The switched part is about 400 fJ. The noise estimate is highest at the hot corners, where k T is larger and the integrating nodes rise less before the latch takes over. More capacitance on DP and DN would lower it and lengthen the decision.

The input charge, in fF:

| level | tt, after 0.6 V | tt, after 0 V | ss_hot, after 0.6 V | ss_hot, after 0 V | ff_cold, after 0.6 V | ff_cold, after 0 V |
|---|---|---|---|---|---|---|
| 0.6 V | 18.42 | 18.41 | 21.24 | 21.24 | 15.91 | 15.91 |
| 0.3 V | 7.92 | 7.91 | 12.34 | 12.33 | 4.46 | 4.47 |
| 0.15 V | −14.40 | −14.40 | −7.78 | −7.76 | −19.05 | −17.34 |
| 0.075 V | −60.94 | −62.26 | −51.49 | −51.31 | −67.73 | −70.14 |

A fixed charge moves every value by the same charge over the level. VM floats at 0.16 to 0.2 V during Regeneration, set by the charge that A and its same-size dummy leave on it when A opens, and that charge flows back into C_G when A closes onto a lower level. Worked by hand from the tt values at 0.6 V and 0.3 V, the effective C_P is about 29 fF with a fixed charge of about 6.3 fC. After a decision at 0.6 V and after one at 0 V the values agree within 0.02 fF at 0.3 and 0.6 V. At 0.15 and 0.075 V they differ by up to 2.4 fF (0.18 fC at 0.075 V at ff_cold, about 0.08 LSB on C_G), so the reset state still holds a small memory of the last decision there. CNY's bench carries the same comparator and will show what that leaves in its levels.

## Crossing corners

Each crossing corner was run once outside CI with `signoff sim signoff/sar_adc_crossings.toml comparator --corner NAME --samples 0` on the layout of commit f0f864c.

| corner | offset_span_mv | decision_ns | energy_fj | noise_uv |
|---|---|---|---|---|
| ff_hot_low | 0.072 | 7.86 | 1208 | 432 |
| ss_fast_passives | 0.122 | 8.58 | 1177 | 411 |
| ff_slow_passives | 0.075 | 9.49 | 1312 | 250 |
| ss_cold | no figure | no figure | | |

At ss_cold (ss, 1.62 V, −40 C) the comparator makes no decision at 0.6 V common mode within the 15.6 ns that CLK is high, and the run gives no figure. The pair needs about 0.97 V of source-gate voltage to carry 1 uA there (a DC probe of a W 10 um, L 0.25 um device), and in the run CS rises to 1.582 V with the gates at 0.6 V, which leaves the tail 38 mV of the 1.62 V supply. The integrating nodes then reach only 0.67 V 15 ns after the edge, where the lvt latch inputs barely conduct. Three designs were tried at that corner. With the pair at L 0.26 um and W 10 um and latch inputs of W 8 um and L 0.15 um, a schematic probe decided in 11.8 ns. A pair of W 12 um gave 11.5 ns, and latch inputs of W 4 um gave 8.7 ns in the schematic, but every extracted cell (latch inputs of W 4 and 8 um, tails of 4 and 6 uA) made no decision at 0.6 V. The rows stay on the pending list for ss_cold, as findings R16 and R36 of the design review expected. The other rows hold at the three other crossings except the noise stretch row at the two hot ones.
