v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF
L=6
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMREFIREF20-30 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMREFIREF-200 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMREFVSS2030 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMREFVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MOUT
L=6
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMOUTIOUT20-30 lab=IOUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMOUTIREF-200 lab=IREF}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMOUTVSS2030 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMOUTVSS200 lab=VSS}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
