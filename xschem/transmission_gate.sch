v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
L=0.35
W=10
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMNA20-30 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMNEN-200 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMNB2030 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP
L=0.35
W=10
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMPA20-30 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMPENB-200 lab=ENB}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMPB2030 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMPVDD200 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=VSS}
