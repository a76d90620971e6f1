v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {lab=TOP}
N 0 -100 200 -100 {lab=TOP}
N 200 -100 200 -30 {lab=TOP}
N 0 30 0 60 {lab=A}
N 200 30 200 60 {lab=B}
N 400 -60 400 -30 {lab=DUMMY_TOP}
N 400 30 400 60 {lab=DUMMY_BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CD model=cap_mim_m3_1 W=3 L=3 MF=20 spiceprefix=X}
C {devices/iopin.sym} 100 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=A}
C {devices/iopin.sym} 200 60 0 0 {name=p3 lab=B}
C {devices/iopin.sym} 400 -60 0 0 {name=p4 lab=DUMMY_TOP}
C {devices/iopin.sym} 400 60 0 0 {name=p5 lab=DUMMY_BOTTOM}
