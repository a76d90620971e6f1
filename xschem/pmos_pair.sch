v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA
L=3
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMADA20-30 lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMAGA-200 lab=GA}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMAS2030 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMAVDD200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB
L=3
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMBDB20-30 lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMBGB-200 lab=GB}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMBS2030 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMBVDD200 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=GA}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=VDD}
