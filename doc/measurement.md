# Measurement code

The model folder holds the Tcl that turns bench data into the specification's figures. It runs in tclsh with tcllib, and each file is both a package for the benches' post scripts and a command. The linearity and spectrum commands print their figures as `name = number` lines, which signoff judges, and their remarks on lines that begin with the command's name. A missing, empty or garbled input stops the command with a message and a non-zero exit, so a bench run never passes on data it could not read.

## Linearity

`tclsh model/linearity.tcl levels ?-bits N? FILE` reads the 2^N − 1 transition levels T(1) to T(2^N − 1), in volts and in order, and prints DNL and INL with an endpoint fit. The LSB is (T(last) − T(1)) / (2^N − 2). The DNL of code k is its width over that LSB less one, for the codes 1 to 2^N − 2, and the INL at transition k is its distance from the line through the first and the last transition, in LSB.

| figure | printed |
|---|---|
| dnl_lsb | twice, the most positive and then the most negative |
| inl_lsb | twice, the most positive and then the most negative |

`tclsh model/linearity.tcl converter ?-bits N? FILE` builds the transition levels of the split-threshold converter from its measured parts and prints the same figures, with halving_lsb and gain_x. The file holds one record a line:

| record | meaning |
|---|---|
| `vref V` | reference voltage |
| `a_x A`, `a_y A` | attenuation of CNX at the comparator's V+ and of C_G at V− (1 when the weights and levels are measured at the comparator) |
| `weight I V` | step of the CNX top plate when bit I switches, I from 1 to N − 1 |
| `level I V` | CNY level for bit cycle I, I from 1 to N |
| `offset I V` | comparator offset in bit cycle I, referred to V+ |

In bit cycle i the comparator decides 1 when V_IN − a_x·(the weights of the earlier bits that resolved to 1) − a_y·level(i) reaches the offset of that cycle. The transition from code k − 1 to k is the lowest threshold at which the code reaches k. A binary search never runs backwards, so this also holds when a code is missing, and tests/model/linearity.test checks the DNL and INL against a code histogram of the same converter over a ramp of 200 points an LSB.

A weight or a level that the bench could not measure, because its bit resolved to 0, is written `missing`. The command then names the bit and prints every figure as 1024 LSB (with the sign of each limit), so that the run fails its rows instead of voiding. Every record must be present, and an offset cannot be missing.

The halving error is the largest, over the N bit cycles, of |a_y·level(i) − g·V_REF/2^i| over g·V_REF/2^N, where g, printed as gain_x, is the sum of a_x times the weights over (2^(N−1) − 1)/2^(N−1) of V_REF.

## Spectrum

`tclsh model/spectrum.tcl -samples N -cycles M ?-bits B? CHUNK ...` joins the chunks of a coherent sine capture and prints sinad_db, sfdr_db and enob. Each chunk file begins with its warm-up conversion and goes on with its samples in time order:

    warmup 7 612
    sample 8 655
    sample 9 701

Sample indices count the whole capture from 0, and the warm-up's index is one before the chunk's first sample. The chunks may be given in any order. The command refuses a chunk without its warm-up conversion, a gap or an overlap between chunks, a record length other than N, a code outside 0 to 2^B − 1, and a capture whose cycles and samples share a factor.

The spectrum is the tcllib `math::fourier::dft` of the codes with no window, folded to one side. The fundamental lies in bin M, and its bin is printed. SINAD is the fundamental's power over the power of every other bin except DC, SFDR is the fundamental over the largest of those bins, and ENOB is (SINAD − 1.76)/6.02.

## Energy

`tclsh model/energy.tcl ?-bits N? ?-cy C? ?-table FILE? ?-plot FILE?` prints the switching-energy study of doc/energy_study.md and writes its per-code table and plot.
