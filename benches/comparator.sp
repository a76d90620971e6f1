comparator: offset against common mode, decision time, energy and input charge

* The clock follows the ADC at 32 MHz: a bit cycle of Reset, Regeneration
* and Comparison lasts 93.75 ns, and CLK is high in the second half of
* Comparison. INP floats on 22.1 pF as the CNX top plate does, and the
* search moves its bottom plate. INN is reached from 2.16 pF through A,
* which is open only in Regeneration, while the level is put on C_G as S_Y
* would put it. G discharges C_G in Reset.
*
* Cycles 0 to 101 are six blocks of 17, one for each common mode from 0.6 V
* down to 0 V. INP is sampled in cycle 0, cycles 1 to 14 halve a step of
* 16 mV after each decision, and cycles 15 and 16 add +0.117 mV and then
* -0.117 mV to the threshold found. Cycles 102 to 117 close A onto C_G at
* 0.6, 0.3, 0.15 and 0.075 V, each after a decision at 0.6 V and then each
* after one at 0 V. benches/comparator.tcl reads the waveform.

.param P=93.75n PB={17*93.75n} TS={102*93.75n} S0=16m WA=8

xdut inp inn clk outp outn ibias vdda 0 comparator
vsupply vdda 0 dc {vdd}
ibias ibias 0 dc 2u

* CLOCK AND SWITCH CONTROLS
vclk clk 0 pulse(0 {vdd} 78.125n 0.1n 0.1n 15.525n {P})
vaen aen 0 pulse({vdd} 0 29.25n 0.2n 0.2n 35.05n {P})
vaenb aenb 0 pulse(0 {vdd} 29.25n 0.2n 0.2n 35.05n {P})
vgen gen 0 pulse(0 1 1n 0.2n 0.2n 28.05n {P})
vsyen syen 0 pulse(0 1 31.25n 0.2n 0.2n 29.05n {P})
vspb spb 0 pulse(0 1 2n 0.2n 0.2n 57.8n {PB})
vspc spc 0 pulse(0 1 2n 0.2n 0.2n 57.8n {P})
vsection section 0 pwl(0 1 {TS-1n} 1 {TS} 0)
bspen spen 0 v = v(spb)*v(section) + v(spc)*(1 - v(section))

* LEVELS
vlevel level 0 pwl(
+ 0 0.6 {PB-1n} 0.6 {PB} 0.3 {2*PB-1n} 0.3 {2*PB} 0.15 {3*PB-1n} 0.15 {3*PB} 0.075
+ {4*PB-1n} 0.075 {4*PB} 0.02 {5*PB-1n} 0.02 {5*PB} 0
+ {TS-1n} 0 {TS} 0.6 {TS+3*P-1n} 0.6 {TS+3*P} 0.3
+ {TS+4*P-1n} 0.3 {TS+4*P} 0.6 {TS+5*P-1n} 0.6 {TS+5*P} 0.15
+ {TS+6*P-1n} 0.15 {TS+6*P} 0.6 {TS+7*P-1n} 0.6 {TS+7*P} 0.075
+ {TS+8*P-1n} 0.075 {TS+8*P} 0 {TS+9*P-1n} 0 {TS+9*P} 0.6
+ {TS+10*P-1n} 0.6 {TS+10*P} 0 {TS+11*P-1n} 0 {TS+11*P} 0.3
+ {TS+12*P-1n} 0.3 {TS+12*P} 0 {TS+13*P-1n} 0 {TS+13*P} 0.15
+ {TS+14*P-1n} 0.15 {TS+14*P} 0 {TS+15*P-1n} 0 {TS+15*P} 0.075)

* INN SIDE: C_G, G, S_Y, A and its complementary dummy
xcg cg 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=50
sg cg 0 gen 0 switch
ssy cg level syen 0 switch
vammeter cg vg dc 0
xa vg aen inn 0 sky130_fd_pr__nfet_01v8 w={WA} l=0.15 nf=2 ad={WA*0.145} as={WA*0.29} pd={WA+0.58} ps={WA+1.16}
xadummy inn aenb inn 0 sky130_fd_pr__nfet_01v8 w={WA} l=0.15 nf=2 ad={WA*0.145} as={WA*0.29} pd={WA+0.58} ps={WA+1.16}

* INP SIDE: C_X, its sampling switch and the search on its bottom plate
xcx inp bottom sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=511
ssp inp level spen 0 switch
vovp overdrive_p 0 pulse(0 0.117m {15*P} 0.2n 0.2n {P-0.4n} {PB})
vovn overdrive_n 0 pulse(0 0.117m {16*P} 0.2n 0.2n {P-0.4n} {PB})
bbottom bottom 0 v = v(search) + v(overdrive_p) - v(overdrive_n)

* SEARCH
* In a 1 ns window after decision k (1 to 14) of a block, the search node
* moves by 16 mV / 2^(k-1), down while OUTP is high.
vdecide decide 0 pulse(0 1 92n 0.1n 0.1n 0.9n {P})
csearch search 0 1
rsearch search 0 1e15
bsearch 0 search i = -v(decide)*v(section)
+ *u(floor((time - floor(time/{PB})*{PB})/{P}) - 0.5)*u(14.5 - floor((time - floor(time/{PB})*{PB})/{P}))
+ *{S0}*pow(0.5, floor((time - floor(time/{PB})*{PB})/{P}) - 1)/1n*tanh((v(outp) - v(outn))/0.1)

.model switch sw vt=0.5 vh=0 ron=50 roff=1e14
* With the default charge tolerance the step collapses at some CLK edges.
.option chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.05n 11070n
wrdata comparator.txt v(clk) v(vdda) v(inp) v(inn) v(outp) v(outn) i(vsupply) v(xdut.dp) v(xdut.dn) v(xdut.cs) i(vammeter) v(cg)
.endc
.end
