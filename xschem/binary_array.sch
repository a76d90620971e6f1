v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {lab=TOP}
N 0 30 0 60 {lab=A}
N 200 -100 200 -30 {lab=TOP}
N 200 30 200 60 {lab=B}
N 400 -100 400 -30 {lab=TOP}
N 400 30 400 60 {lab=C}
N 600 -100 600 -30 {lab=TOP}
N 600 30 600 60 {lab=D}
N 800 -100 800 -30 {lab=TOP}
N 800 30 800 60 {lab=E}
N 1000 -100 1000 -30 {lab=TOP}
N 1000 30 1000 60 {lab=F}
N 1200 -100 1200 -30 {lab=TOP}
N 1200 30 1200 60 {lab=G}
N 0 -100 1200 -100 {lab=TOP}
N 1400 -60 1400 -30 {lab=DUMMY_TOP}
N 1400 30 1400 60 {lab=DUMMY_BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=4.5 L=4.5 MF=32 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB model=cap_mim_m3_1 W=4.5 L=4.5 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC model=cap_mim_m3_1 W=4.5 L=4.5 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD model=cap_mim_m3_1 W=4.5 L=4.5 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CE model=cap_mim_m3_1 W=4.5 L=4.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CF model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CG model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CRING model=cap_mim_m3_1 W=4.5 L=4.5 MF=36 spiceprefix=X}
C {devices/iopin.sym} 100 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=A}
C {devices/iopin.sym} 200 60 0 0 {name=p3 lab=B}
C {devices/iopin.sym} 400 60 0 0 {name=p4 lab=C}
C {devices/iopin.sym} 600 60 0 0 {name=p5 lab=D}
C {devices/iopin.sym} 800 60 0 0 {name=p6 lab=E}
C {devices/iopin.sym} 1000 60 0 0 {name=p7 lab=F}
C {devices/iopin.sym} 1200 60 0 0 {name=p8 lab=G}
C {devices/iopin.sym} 1400 -60 0 0 {name=p9 lab=DUMMY_TOP}
C {devices/iopin.sym} 1400 60 0 0 {name=p10 lab=DUMMY_BOTTOM}
