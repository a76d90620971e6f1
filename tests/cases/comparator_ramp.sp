comparator_ramp: a slow differential staircase through the comparator at one common mode

* The loads, switches and clock are those of benches/comparator.sp, and C_G
* takes LEVEL every cycle. INP is sampled at LEVEL + START in cycle 0, and
* from cycle 1 on its bottom plate climbs by STEP each bit cycle, at the
* start of Reset, for 60 cycles. The first decision that differs from the
* one before it gives the threshold, which the bench's search must find
* within its resolution.

.param P=93.75n
.param LEVEL=0.3 START=-30u STEP=1u WA=8

xdut inp inn clk outp outn ibias vdda 0 comparator
vsupply vdda 0 dc {vdd}
ibias ibias 0 dc 2u

* CLOCK AND SWITCH CONTROLS
vclk clk 0 pulse(0 {vdd} 78.125n 0.1n 0.1n 15.525n {P})
vaen aen 0 pulse({vdd} 0 29.25n 0.2n 0.2n 35.05n {P})
vaenb aenb 0 pulse(0 {vdd} 29.25n 0.2n 0.2n 35.05n {P})
vgen gen 0 pulse(0 1 1n 0.2n 0.2n 28.05n {P})
vsyen syen 0 pulse(0 1 31.25n 0.2n 0.2n 29.05n {P})
vspen spen 0 pwl(0 0 2n 0 2.2n 1 60n 1 60.2n 0)
vlevel level 0 dc {LEVEL}
vsample sample 0 dc {LEVEL+START}

* INN SIDE
xcg cg 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=50
sg cg 0 gen 0 switch
ssy cg level syen 0 switch
vammeter cg vg dc 0
xa vg aen inn 0 sky130_fd_pr__nfet_01v8 w={WA} l=0.15 nf=2 ad={WA*0.145} as={WA*0.29} pd={WA+0.58} ps={WA+1.16}
xadummy inn aenb inn 0 sky130_fd_pr__nfet_01v8 w={WA} l=0.15 nf=2 ad={WA*0.145} as={WA*0.29} pd={WA+0.58} ps={WA+1.16}

* INP SIDE
xcx inp bottom sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 m=511
ssp inp sample spen 0 switch
bbottom bottom 0 v = {STEP}*floor(time/{P})

.model switch sw vt=0.5 vh=0 ron=50 roff=1e14
.option chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.05n 5720n
wrdata comparator.txt v(clk) v(vdda) v(inp) v(inn) v(outp) v(outn) i(vsupply) v(xdut.dp) v(xdut.dn) v(xdut.cs) i(vammeter) v(cg)
.endc
.end
