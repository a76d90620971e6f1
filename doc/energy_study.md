# Switching-energy study

We recompute the switching energy of the split-threshold scheme of "A SAR ADC with an Efficient Threshold Voltage Generation" (Section IV, equations 4 and 5) and of the conventional scheme it is compared with, for every one of the 1024 output codes, and we state which comparisons of the reference's Table 2 are like for like.

Every figure in this note comes from `tclsh model/energy.tcl` at commit ddaacf6, with 10 bits and C_Y = 50 Cu. The per-code table (doc/energy_per_code.csv) and the plot (doc/energy_per_code.svg) are written by `make energy-doc`, which runs the same script with `-table` and `-plot`, and `make test` reruns it and fails if either file differs from the committed one.

## How the energy is counted

Every array is a set of capacitors whose bottom plates sit at V_REF or ground and whose top plates share one floating node. When some bottom plates move, the top node shifts by the moved capacitance times V_REF over the total, and V_REF delivers the change of charge on every bottom plate that is connected to it after the move. The energy drawn is that charge times V_REF. Capacitances are in Cu and voltages in V_REF, so every figure is in Cu·V_REF². A plate that goes from V_REF to ground returns its charge to ground and costs V_REF nothing.

The mean over the codes assumes that every code is equally likely, as the reference's does. The model leaves out the parasitic capacitance of the top plates and of C_G's node (C_P), the drivers' own supply current and the comparator, so it gives the ideal part of the fft bench's vref_energy_cu figure and not a prediction of the whole.

For the split-threshold scheme the same model also evaluates equation 5 term by term (`energy::cnx_equation5`). The two agree at every code to 1e-9, and the unit tests hold the 2-bit and 3-bit energies worked by hand in tests/model/energy.test.

## Figures

| scheme | counted | model | reference |
|---|---|---|---|
| conventional | one single-ended array of 1024 Cu, bottom-plate sampling as in Section II of the reference, the ten switching steps | 681.67 | 1365.3 |
| conventional | both arrays of a differential converter, the negative array switching for the complementary code | 1363.33 | 1365.3 |
| conventional | closed form, the sum over i of 2^(N+1−2i)(2^i − 1), which counts both arrays | 1363.33 | 1365.3 |
| split threshold, CNX | CNX of 512 Cu, equations 4 and 5 | 127.75 | |
| split threshold, CNY | C_R charged from 0 V to V_REF once per conversion (C_Y·V_REF²) | 50.00 | |
| split threshold | CNX and CNY as above | 177.75 | 177.75 |
| split threshold, steady state | as above, with C_R recharged from the V_REF/1024 that the last halving leaves on it | 177.70 | |
| set and down (monotonic) | two arrays of 512 Cu, top-plate sampling, bit 1 decided without switching, then one capacitor of the higher side to ground per decision | 255.50 | 255.5 |
| split capacitor | | not recomputed | 852.3 |
| energy saving | | not recomputed | 563.8 |

The two conventional figures that count both arrays are 1363.334 to three decimals, and the closed form is an exact sum, so the simulated arrays and the closed form agree and the reference's 1365.3 is 1.97 Cu·V_REF² above both. We found no convention that gives 1365.3. The reference describes the split-capacitor and energy-saving schemes only by citation, so their rows are not recomputed. It cites the set-and-down scheme in the same way, but that scheme is the monotonic capacitor switching named in the cited title, whose procedure the table row states, and the model recomputes it.

The total capacitance of the split-threshold converter is 512 Cu of CNX and 50 Cu each for C_R and C_G, 612 Cu, as Table 2 prints.

The model counts no energy for the reset of CNX at the next sampling, and a charge balance worked on paper (not simulated) shows why. With an ideal sampling switch the reset draws no net charge from V_REF at a constant input, because the input source recharges the top plate while every bottom plate returns to V_REF. With a changing input it draws 512 Cu times the fall of the input from one sample to the next, which sums to zero over a coherent capture. Equation 5 is therefore the whole CNX energy over such a capture, and the steady-state total of 177.70 Cu·V_REF² is the figure to set beside the fft bench's vref_energy_cu, with the parasitics and the drivers' own current as the difference.

## Energy against code

The plot below is the reference's Fig. 5 redrawn from the per-code table.

![Switching energy against output code](energy_per_code.svg)

The conventional single array costs most at code 0 (852.33), where every decision is a down transition, and least at code 1023 (341.33). The two-array figure is symmetric about mid-code. The split-threshold energy grows with the number of bits that resolve to 1, because only those switch a CNX capacitor, from 50.00 at codes 0 and 1 to 220.67 at codes 1022 and 1023. It drops at every major carry: code 511 costs 220.17 and code 512 costs 178.00, since code 511 switches the eight capacitors of bits 2 to 9 and code 512 only the largest one.

## Which comparisons of Table 2 are like for like

The reference's Table 2 says that every scheme is counted as a single-ended design, but its figures do not all follow one convention.

- Split threshold, 177.75. Like for like with our recomputation: one array of 512 Cu with equation 5 and C_Y·V_REF² for CNY.
- Conventional, 1365.3. This is within 0.15 % of the two-array figure and twice our single-ended figure of 681.67, so it counts both arrays of a differential converter. The reference's claim of an 87 % saving (1 − 177.75/1365.3) therefore sets one single-ended array against two. Single ended against single ended, with the conventional scheme as Section II of the reference describes it, the saving is 1 − 177.75/681.67 = 74 %, and 81 % for CNX alone.
- Set and down, 255.5. Our recomputation gives the same figure with two arrays of 512 Cu, and it is exactly twice CNX's 127.75, because the negative array switches as CNX would for the complementary code. It counts a differential converter and is not like for like with the split-threshold figure, which counts one array. The 512 Cu of total capacitance in the table is one of its two arrays.
- Split capacitor, 852.3, and energy saving, 563.8. Not recomputed. The reference's introduction puts their savings over the conventional scheme at 37 % and 56 %. Against 1363.33 the table's figures give 37.5 % and 58.6 %, so the first agrees with a two-array count and the second does not, and we cannot tell which convention either row follows.

Both reference figures of the split-threshold and the conventional scheme are comparisons and gate nothing.
