cny: charge that R gives its drain as it opens

* R alone, with its drain, source and body held at VREF, takes its gate
* from 0 V to VDDA as R_B does at the end of tracking. The charge into the
* drain is R's gate-to-drain overlap and the share of its channel that VR
* takes while VREF and VR both hold.

xr drain gate vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vdrain drain 0 dc 1.2
vreference vref 0 dc 1.2
vgate gate 0 pwl(0 0 10n 0 10.2n {vdd})

.control
set num_threads=1
tran 1p 20n
let q = integ(i(vdrain))
meas tran r_charge find q at=20n
.endc
.end
