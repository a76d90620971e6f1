cny: C_R level, settling and the ten CNY levels on VM

* CNY's controls follow the phase table at 32 MHz. Tracking lasts 3.4 us
* from VR at one LSB, then ten bit cycles of Reset (G and A closed, bit 1's
* Reset is the end of tracking), Regeneration (S_Y) and Comparison (A, with
* CLK high in its second half). R, G and S_Y open 2 ns before the next
* switch on their node closes. A opens 12 ns before S_Y closes, so that G
* has 10 ns to take up the channel charge of A before it opens itself.
*
* VM carries the comparator, clocked as in the ADC. benches/cny.tcl reads
* the waveform.

.param P=93.75n H=31.25n TT=3.4u VREFV=1.2 OVER=20m AY=0.985
.param L1={VREFV*AY/2} L2={L1/2} L3={L1/4} L4={L1/8} L5={L1/16} L6={L1/32} L7={L1/64} L8={L1/128} L9={L1/256} L10={L1/512}

xdut vr vg vm r_b g_en sy_en a_en vref vdda 0 cny
xcomparator inp vm clk outp outn ibias vdda 0 comparator
vsupply vdda 0 dc {vdd}
vreference vref 0 dc {VREFV}
ibias ibias 0 dc 2u

* SWITCH CONTROLS
vrb r_b 0 pwl(0 0 {TT-2.2n} 0 {TT-2n} {vdd})
vgen g_en 0 pulse({vdd} 0 {TT-2.2n} 0.2n 0.2n {2*H+2n} {P})
vaen a_en 0 pulse({vdd} 0 {TT-12.2n} 0.2n 0.2n {H+12n} {P})
vsyen sy_en 0 pulse(0 {vdd} {TT} 0.2n 0.2n {H-2.4n} {P})
vclk clk 0 pulse(0 {vdd} {TT+1.5*H} 0.1n 0.1n {H/2-0.1n} {P})

* V+
* V+ takes each cycle's value in the middle of Reset and sits on
* AY*VREFV/2^i, above each level by (AY - a_Y)*VREFV/2^i, until CLK rises.
* 0.5 ns later it steps 20 mV up in odd and down in even cycles, so that
* every decision is made and they alternate between OUTP and OUTN.
vlevel inp kick pwl(0 {L1}
+ {TT+P-H/2} {L1} {TT+P-H/2+0.1n} {L2} {TT+2*P-H/2} {L2} {TT+2*P-H/2+0.1n} {L3}
+ {TT+3*P-H/2} {L3} {TT+3*P-H/2+0.1n} {L4} {TT+4*P-H/2} {L4} {TT+4*P-H/2+0.1n} {L5}
+ {TT+5*P-H/2} {L5} {TT+5*P-H/2+0.1n} {L6} {TT+6*P-H/2} {L6} {TT+6*P-H/2+0.1n} {L7}
+ {TT+7*P-H/2} {L7} {TT+7*P-H/2+0.1n} {L8} {TT+8*P-H/2} {L8} {TT+8*P-H/2+0.1n} {L9}
+ {TT+9*P-H/2} {L9} {TT+9*P-H/2+0.1n} {L10})
vup kick down pulse(0 {OVER} {TT+1.5*H+0.5n} 0.1n 0.1n {H/2-0.7n} {2*P})
vdown down 0 pulse(0 {-OVER} {TT+1.5*H+P+0.5n} 0.1n 0.1n {H/2-0.7n} {2*P})

.ic v(vr)={VREFV/1024}
* With the default charge tolerance the step collapses at some CLK edges.
.option chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.05n 4.3073u 0 1n
wrdata cny.txt v(vr) v(vg) v(vm) v(vref) v(vdda) v(r_b) v(g_en) v(sy_en) v(a_en) v(clk)
.endc
.end
