# CNY

CNY makes the threshold V− of the split-threshold SAR. It holds two equal capacitors, C_R on VR and C_G on VG, and the switches that charge C_R to V_REF once per conversion, halve its charge into C_G once per bit cycle and pass C_G's level to the comparator's INN on VM. After "A SAR ADC with an Efficient Threshold Voltage Generation", Section III, the level in bit cycle i is V−(i) = V_REF·k^i·a_Y, where k = (C_R + C_PR)/(C_R + C_PR + C_G + C_PG) must be one half and a_Y = (C_G + C_PG)/(C_G + C_PG + C_P) is a gain that the CNX side matches.

![cny](cny.png)

## Ports

| port | function |
|---|---|
| VR, VG | the top plates of C_R and C_G, labelled for probes |
| VM | V−, the comparator's INN |
| R_B | low to close R (VREF to VR) |
| G_EN | high to close G (VG to VSS) and MSM (VM to VSS) |
| SY_EN | high to close S_Y (VR to VG) |
| A_EN | high to close A (VG to VM) |
| VREF | 1.2 V reference, and the well of every p+ device on the nodes |
| VDDA | 1.62 to 1.98 V, the inverters and the gates of the static devices |
| VSS | ground, the bottom plates of both capacitors |

## Operation

A bit cycle of 93.75 ns has Reset, Regeneration and Comparison, each one clock of 31.25 ns. In Reset G and A are closed, so VG and VM are emptied. In Regeneration S_Y shares VR with VG. In Comparison A passes VG to VM, and the comparator fires in the second half, while A stays closed until its latch has decided. Tracking is the first Reset, with R closed as well. The bench drives the controls as follows, and the SAR logic must keep the same order:

- R, G and S_Y open 2 ns before the next switch on their node closes.
- A opens 12 ns before S_Y closes, while G still holds VG and MSM still holds VM. The channel charge of A then goes to VSS on both sides, and G has 10 ns to settle it before it opens.
- MSM shares G_EN, so VM is held at VSS from the start of Reset until 2 ns before S_Y closes, and every bit cycle meets VM in the same state when A closes.

## Devices

All devices are at L 0.15 um and one finger. Every diffusion on one node has a twin on the other, a shorted device of the same kind whose two diffusions together match the one it copies (MGT of W 1 um for MG's drain of W 2 um, MAT of W 4 um for MA's drain of W 8 um), so that C_PR equals C_PG at equal voltages at every corner without a path that leaks at 125 C.

| device | model | W (um) | drain | gate | source | body | role |
|---|---|---|---|---|---|---|---|
| C_R, C_G | cap_mim_m3_1 | 50 units of 4.5 x 4.5 | VR, VG | | VSS | | the two capacitors, 2.16 pF each at tt |
| MR | pfet_01v8 | 0.42 | VR | R_B | VREF | VREF | R |
| MRD | pfet_01v8 | 0.42 | VR | VDDA | VREF | VREF | R's same-size dummy, always open |
| MRT | pfet_01v8 | 0.42 | VG | VDDA | VG | VREF | twin of the p+ of MR and MRD on VG |
| MSY | nfet_01v8 | 3 | VR | SY_EN | VG | VSS | S_Y |
| MSYR, MSYG | nfet_01v8 | 1.5 each | VR, VG | SYB | VR, VG | VSS | S_Y's dummy, half on each node |
| MG | nfet_01v8 | 2 | VG | G_EN | VSS | VSS | G |
| MGD | nfet_01v8 | 1 | VG | GB | VG | VSS | G's dummy, half G's width, because G opens with both sides at 0 V and leaves half its charge on VG |
| MGT, MGDT | nfet_01v8 | 1 each | VR | VSS | VR | VSS | twins of MG's drain and of MGD on VR |
| CF | matched::finger_cap | 2 fingers of 5.7 um | VR | | VSS | | stands in on VR for the channel of MGD, which is on during every sharing |
| MA | nfet_01v8 | 8 | VG | A_EN | VM | VSS | A, the width of the comparator bench's A |
| MADM | nfet_01v8 | 8 | VM | AB | VM | VSS | A's same-size complementary dummy, on VM |
| MAT | nfet_01v8 | 4 | VR | VSS | VR | VSS | twin of MA's drain on VR |
| MSM | nfet_01v8 | 0.42 | VM | G_EN | VSS | VSS | holds VM while A opens |
| MOV | pfet_01v8 | 3 | VM | GB | VM | VDDA | its gate overlap sets the fixed charge that MSM leaves on VM |
| MPR, MPG | pfet_01v8 | 2 x 5.5 each | VR, VG | VDDA | VR, VG | VREF | p+ against the non-linearity of the n+ on the nodes |
| MPM | pfet_01v8 | 11 x 5 | VM | VDDA | VM | VREF | p+ against the non-linearity of VM's n+ |
| inverters | nfet 0.5, pfet 1 | | | | | VSS, VDDA | SYB, GB and AB, the complements of SY_EN, G_EN and A_EN |

### Why each part is there

- **Shorted twins.** A twin holds the junction of the device it copies and its gate in the same state during a sharing, but no channel path. MRD and MR put two p+ drains on VR, and MRT puts two on VG.
- **p+ on VREF.** At each sharing VR starts high and VG starts at 0 V, and an n+ junction gives less charge per volt under more reverse bias. A p+ diffusion in an nwell on VREF does the opposite, so MPR and MPG cancel most of the first level's error. They are drawn as shorted pfet_01v8 with the gate on VDDA, because bare p+ extracts to no junction (design review, R35).
- **CF.** MGD is on during every sharing, and its channel adds about 1.3 fF to VG (Cox W L). An on twin on VR would turn off near the top of VR's range at the first level, at a voltage that moves with VDDA, so MGDT is off and a metal capacitor takes the channel's place. Its length was set on the extracted cell at tt.
- **A's dummy on VM, MSM and MPM.** With A's dummy on VG, VG carried 8 um of on channel that VR could not copy over its range. With the dummy on VM, VG and VR carry no large on channel. A opens while both sides are held, and the dummy releases its charge into the joined node when A closes, so the two channels cancel except for a part that is linear in the level. The n+ on VM (A's source and the dummy's two diffusions) then makes the charge drawn from C_G depend on the level, and MPM, 55 um of p+ on VREF, cancels most of that dependence. The price is a larger C_P, so a_Y is about 0.948 at tt.
- **MOV.** MSM leaves a fixed charge on VM as it opens, which shifts every level by about the same amount. The overlap of MOV's gate, which rises as MSM opens, returns most of it.

## Layout

layout/cny.tcl builds the cell from the library. C_R and C_G are one `matched::plate_array` of four rows of 25 units (rows R, G, G, R from the top) in a full dummy ring, with one met3 sheet under the units as the common bottom plate on VSS (with a single bottom net, routing under the units needs neither a channel nor a track), met4 bars over each row, each node's spine on its own side and a met4 shield on VSS in every gap between rows. The spines go up to met5 buses that run 8.5 um below the array, beyond Magic's coupling range, to two met3 lines that mirror each other about the cell's axis. A VSS line on the axis and VSS walls in the device rows keep them apart.

The devices sit in five rows under the array, each from `matched::device_row` in its own guard ring: the p+ devices and R in an n-ring on VREF, A and its twins, S_Y with G and their dummies and twins, and two inverter rows, the pfets in an n-ring on VDDA. MPM has its own VREF ring beside the inverters, and CF stands beside the transfer row.

S_Y's contacts on VR cover the upper half of its width and those on VG the lower half, so the two contact columns never face each other. This keeps the coupling of S_Y itself near 0.07 fF, and adds about 100 Ohm of diffusion in series by estimate, which the extracted netlist does not carry. R_B reaches MR between two VSS lines. A bare R_B stub beside VR's line coupled 0.078 fF into VR and lifted R's step from 0.08 to 0.12 LSB at tt.

| figure | value |
|---|---|
| area | 14,874 um2, of which the array 4,903 um2 |
| wiring (pex) | 514 fF |
| VR to VG | 0.129 fF |
| VR, VG to VSS (wiring, CF on VR included) | 188.5, 185.3 fF |
| R_B to VR | 0.015 fF |

The area is a first placement: the rows use only about 27 um of the array's 153 um width, and moving them beside each other would roughly halve the cell.

## Bench

benches/cny.sp runs the extracted cny and the extracted comparator. The controls come from sources at 32 MHz with the timing above, tracking lasts 3.4 us from VR at one LSB, and ten bit cycles follow. CLK is high in the second half of each Comparison. V+ takes each cycle's value in the middle of Reset and sits on 0.985·V_REF/2^i, above each level by (0.985 − a_Y)·V_REF/2^i, until CLK rises. 0.5 ns later it steps 20 mV up in odd cycles and down in even ones, so every decision is made and they alternate between OUTP and OUTN. benches/cny.tcl reads the waveform and the extracted netlist.

A node is read at the last time point before its control leaves the rail by 0.1 % of VDDA, because a fast edge moves VM and the nodes within picoseconds.

| figure | definition |
|---|---|
| c_r_level_lsb | V(VR) − V_REF just before S_Y first closes, signed, in LSB (V_REF/1024). It holds R's settling and its turn-off step. |
| settle_lsb | the larger of \|V(VR) − V(VG)\| as S_Y opens and \|V(VG)\| as G opens, over the ten cycles |
| v_minus_mv | V(VM) just before CLK rises in each cycle, ten values |
| gain_y | V−(1) over V(VG) just before A closes in the first cycle |
| halving_block_lsb | the largest over the ten cycles of \|V−(i) − gain_y·V_REF/2^i\|, in LSB, and halving_level where it falls |
| vr_vg_coupling_ff | the sum of the capacitors between VR and VG in the extracted cny |

The rows are our own, in signoff/sar_adc.toml: \|c_r_level_lsb\| at most 0.15, settle_lsb at most 0.02, halving_block_lsb at most 0.09 at every corner and at most 0.06 at tt, every one of 20 Monte Carlo samples at most 0.22 at tt and at ss_hot, and vr_vg_coupling_ff at most 0.3 fF.

## Results

The figures below come from `signoff run signoff/sar_adc.toml -v` at commit 991d10b, on the extracted cny and comparator.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| c_r_level_lsb | 0.083 | 0.070 | 0.094 | at most 0.15 |
| settle_lsb | 0.0002 | 0.0096 | 0.0000 | at most 0.02 |
| gain_y | 0.9475 | 0.9511 | 0.9438 | |
| halving_block_lsb | 0.055 (level 9) | 0.139 (level 3) | 0.298 (level 2) | at most 0.09, and 0.06 at tt |
| vr_vg_coupling_ff | 0.129 | 0.129 | 0.129 | at most 0.3 |

The level errors V−(i) − gain_y·V_REF/2^i in LSB, worked from the printed levels at the instants that the post script uses:

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −0.038 | 0.003 | −0.037 | −0.045 | −0.016 | 0.018 | 0.031 | 0.040 | 0.055 | 0.056 |
| ss_hot | −0.114 | −0.130 | −0.139 | −0.099 | −0.026 | 0.010 | 0.045 | 0.052 | 0.065 | 0.066 |
| ff_cold | 0.067 | 0.288 | 0.127 | 0.075 | 0.075 | 0.099 | 0.110 | 0.107 | 0.109 | 0.115 |

These rows come from a short table printed by `tclsh` over the waveforms of that run and read at 0.05 ns before each CLK edge, so they can differ from the post script's figure in the third decimal.

Over 20 Monte Carlo samples halving_block_lsb lies between 0.057 and 0.137 LSB at tt (mean 0.087) and between 0.073 and 0.210 LSB at ss_hot (mean 0.147), so every sample holds the row of 0.22 in that run.

### Crossing corners

Each crossing corner was run once outside CI with `signoff sim signoff/sar_adc_crossings.toml cny --corner NAME --samples 0` on the layout of commit 991d10b.

| corner | c_r_level_lsb | settle_lsb | halving_block_lsb | vr_vg_coupling_ff |
|---|---|---|---|---|
| ss_cold | 0.054 | 0.0002 | 0.132 (level 1) | 0.129 |
| ff_hot_low | 0.110 | 0.0002 | 0.116 (level 10) | 0.129 |
| ss_fast_passives | 0.095 | 0.0016 | 0.177 (level 3) | 0.129 |
| ff_slow_passives | 0.071 | 0.0000 | 0.228 (level 2) | 0.129 |

The C_R level, the settling and the coupling hold at every crossing. The halving row of 0.09 is missed at all four, as at ss_hot and ff_cold. The first crossing run, at commit 8c30b8b, read c_r_level_lsb 0.152 at ff_hot_low, over its row: R_B's port stub then ran bare beside VR's line and coupled 0.078 fF into VR. The stub now runs between VSS lines, and tests/cny.test holds the R_B to VR wiring under 0.03 fF.

## Second calculations

tests/bench/cny_checks.test runs the bench at tt on the extracted netlists, outside signoff, and holds each figure against a second calculation.

| figure | second calculation | bench | hand | agreement |
|---|---|---|---|---|
| halving_block_lsb | the same largest error worked from the ten printed levels and gain_y | 0.05546 | 0.05549 | within 2e-4 LSB; twice the printed figure fails |
| gain_y | tests/cases/cny_charge.sp: one copy of CNY with A open takes VG from 0 V to V_G1 while VM is held at 0 V, a second copy with A closed takes VG and VM together from 0 V up, and the level at which the second holds the first one's charge, over V_G1 | 0.94749 | 0.94790 | 0.043 %, against 0.05 % |
| c_r_level_lsb | tests/cases/cny_r_charge.sp: the charge that MR's drain takes as its gate swings from 0 V to VDDA with drain, source and body held (0.199 fC, overlap and half the channel), plus the extracted R_B to VR wiring (0.015 fF) times VDDA, over VR's capacitance from the charge deck (2.393 pF) | 0.0826 | 0.0809 | 2 %, against 30 %; the opposite sign fails |
| vr_vg_coupling_ff | the bench again with 5 fF added between VR and VG: level 2 on C_G against V_REF/2 · 5 fF / (2 · 2.393 pF) | −0.457 LSB | 0.535 LSB | 15 %, against 20 %; the same move upwards and twice the hand value fail |

The capacitance between VR and VG is read by the post script from the extracted cny, and the test also checks that a 5 fF capacitor added inside the subcircuit raises it by 5 fF. The gain check agrees within 0.05 % only at the margin: the quasi-static charges leave out that the comparator's common source, held up by 3 uA, is still rising when CLK fires. The figures come from a run of tests/bench/cny_checks.test at commit 991d10b.

tests/bench/cny.test holds the post script on synthetic waveforms: cases just past 0.06 and 0.09 LSB and just under, the largest level error at level 2 and then at level 9, a coupling of 0.301 fF and of 0.299 fF, and a missing cycle, an extra closing, a garbled number, a missing column and a garbled capacitor, each of which must fail.

## Under the older model set

The kit's older ngspice model set (libs.tech/ngspice, section tt_mm) gives the MIM a mismatch of 2.8 % um over the root of the area against 0.47 % um in the combined set that signoff simulates. We ran the same 20 samples (seeds 1 to 20, on the same extracted netlists, at 27 C and 1.8 V) with `tclsh benches/cny_older_models.tcl -samples 20 -jobs 8` at commit 991d10b.

| set | samples | least | median | largest | over 0.22 LSB |
|---|---|---|---|---|---|
| combined (signoff, tt) | 20 | 0.057 | 0.087 | 0.137 | 0 |
| older ngspice, tt_mm | 20 | 0.079 | 0.278 | 0.498 | 13 |

Under the older set the block would not hold: 13 of the 20 samples miss the Monte Carlo row of 0.22 LSB, the worst by more than twice the row. The spread is the MIM mismatch of C_R against C_G, six times larger in that set. Our design basis stays the combined set, which signoff simulates (design review, R20).

## What is not met

- **halving_block_lsb at every corner but tt.** The row of 0.09 LSB is missed at ss_hot (0.139), ff_cold (0.298) and the four crossings (0.116 to 0.228). At ff_cold this is also over the specification's halving row of 0.25 LSB, which fails there with mismatch too. It is on the pending list as `sar_adc:spec:cny_halving`, and for the crossings as `sar_adc_crossings:spec:cny_halving`. Two terms remain.
  - At ff_cold and ff_slow_passives level 2 stands 0.15 to 0.25 LSB above its neighbours. The comparator holds its common source CS one source-gate voltage above the lower input with a standing 3 uA, and CS still rises when CLK fires, most at the high levels. VM follows it through the pair's gate, so V−(1) is read low and gain_y with it. In a schematic probe of CNY, with the two keep-alive devices of the extracted comparator made three times wider (9 uA), the level-2 error at ff_cold went from 0.22 to −0.04 LSB. That change belongs to the comparator, with its rows and its energy, and is not made here.
  - At the slow corners levels 1 to 3 stand 0.10 to 0.14 LSB low. The n+ junctions and the p+ against them do not cancel at every corner, because the p+ is steepest near V_REF and the n+ near 0 V.
- **Attempts.** Each was a schematic probe with the extracted comparator at tt, ss_hot and ff_cold, except the last.
  1. A's dummy split between VG and VM, A and G opening together: 1.5 to 2.5 LSB, most of it the channel charge of A on VG and VM.
  2. A opening 10 ns before G, its dummy mostly on VG (6.8 um against 1.2 um on VM), VM floating, p+ on VR and VG and twins with their gates on VDDA: 0.23 LSB at tt, 0.36 at ss_hot, 0.41 at ff_cold. VM's charge after A opened changed from corner to corner by about 0.3 LSB, and the twins on VR turned off near the top of VR's range at ss_hot.
  3. The design above (MSM, A's dummy on VM, MPM, MOV, off twins and CF): 0.09 to 0.2 LSB in the schematic, and after sizing on the extracted cell 0.055 at tt, 0.139 at ss_hot and 0.298 at ff_cold. More p+ on VM (up to 18 devices) or on VR and VG moved the error between levels and corners without lowering the largest below 0.23 LSB.
- **Area.** 14,874 um2 with the rows under the array, three times the array. The stretch row on area belongs to sar_adc.
- **The comparator bench's loads.** The comparator bench still loads INN with C_G through A and its dummy only. In CNY, VM also carries MSM, MOV and MPM. gain_y of 0.948 at tt puts C_P near 120 fF, against about 29 fF from the comparator bench's c_in_ff. The comparator's offset rows hold for the comparator alone (doc/comparator.md, Bench).
