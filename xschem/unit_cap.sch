v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=TOP}
N 0 30 0 60 {lab=BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=BOTTOM}
