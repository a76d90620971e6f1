cny: charge into VG with A open and into VG and VM with A closed

* A second calculation of gain_y. One copy of CNY has A open, VM held at
* 0 V and VG and VR driven from 0 V to VG1, as just before A closes. The
* other has A closed and VG, VR and VM driven together from 0 V up. The
* level at which the second takes the charge that the first holds is the
* level after A closes, if nothing but the quasi-static charges counts.
* Each comparator sees V+ at L1 with CLK low, as in the bench.

.param VG1=0.6 L1=0.591 TOP=0.65

xopen vr_open vg_open vm_open r_b g_en sy_en open_en vref vdda 0 cny
xcomparator_open inp vm_open clk outp_open outn_open ibias_open vdda 0 comparator
xclosed vr_closed vg_closed vm_closed r_b g_en sy_en closed_en vref vdda 0 cny
xcomparator_closed inp vm_closed clk outp_closed outn_closed ibias_closed vdda 0 comparator

vsupply vdda 0 dc {vdd}
vreference vref 0 dc 1.2
ibias1 ibias_open 0 dc 2u
ibias2 ibias_closed 0 dc 2u
vrb r_b 0 dc {vdd}
vgen g_en 0 dc 0
vsyen sy_en 0 dc 0
vopen open_en 0 dc 0
vclosed closed_en 0 dc {vdd}
vclk clk 0 dc 0
vinp inp 0 dc {L1}

vgopen vg_open 0 pwl(0 0 2u {VG1})
vropen vr_open 0 pwl(0 0 2u {VG1})
vmopen vm_open 0 dc 0
vgclosed vg_closed 0 pwl(0 0 2u {TOP})
vrclosed vr_closed 0 pwl(0 0 2u {TOP})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1n 2u
let q_open = integ(-i(vgopen))
let q_vr = integ(-i(vropen))
let q_closed = integ(-i(vgclosed))
wrdata charge.txt v(vg_open) q_open q_vr v(vg_closed) q_closed
.endc
.end
