v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CR model=cap_mim_m3_1 W=4.5 L=4.5 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 1 {name=lCRVR0-30 lab=VR}
C {devices/lab_pin.sym} 0 -120 0 1 {name=lCRVSS030 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=CG model=cap_mim_m3_1 W=4.5 L=4.5 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=lCGVG0-30 lab=VG}
C {devices/lab_pin.sym} 200 -120 0 1 {name=lCGVSS030 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=CDUM model=cap_mim_m3_1 W=4.5 L=4.5 MF=62 spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 1 {name=lCDUMVSS0-30 lab=VSS}
C {devices/lab_pin.sym} 400 -120 0 1 {name=lCDUMVSS030 lab=VSS}
C {devices/capa.sym} 600 -150 0 0 {name=CF value=2.0f m=1 fingers=2 length=5.7 width=0.14 space=0.14 spice_ignore=true}
C {devices/lab_pin.sym} 600 -180 0 1 {name=lCFVR0-30 lab=VR}
C {devices/lab_pin.sym} 600 -120 0 1 {name=lCFVSS030 lab=VSS}
T {CF is the finger capacitor of the layout (matched::finger_cap, 2 fingers of 5.7 um at 0.14 um).
It is metal only, so it is left out of the netlist and takes its value from extraction.} 660 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=lMRVR2030 lab=VR}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMRR_B-200 lab=R_B}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMRVREF20-30 lab=VREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMRVREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MRD
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=lMRDVR2030 lab=VR}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMRDVDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMRDVREF20-30 lab=VREF}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMRDVREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MRT
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 420 30 0 1 {name=lMRTVG2030 lab=VG}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMRTVDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMRTVG20-30 lab=VG}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMRTVREF200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSY
L=0.15
W=3
nf=1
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMSYVR20-30 lab=VR}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMSYSY_EN-200 lab=SY_EN}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMSYVG2030 lab=VG}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMSYVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSYR
L=0.15
W=1.5
nf=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMSYRVR20-30 lab=VR}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMSYRSYB-200 lab=SYB}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMSYRVR2030 lab=VR}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMSYRVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSYG
L=0.15
W=1.5
nf=1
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
C {devices/lab_pin.sym} 20 120 0 1 {name=lMSYGVG20-30 lab=VG}
C {devices/lab_pin.sym} -20 150 0 0 {name=lMSYGSYB-200 lab=SYB}
C {devices/lab_pin.sym} 20 180 0 1 {name=lMSYGVG2030 lab=VG}
C {devices/lab_pin.sym} 20 150 0 1 {name=lMSYGVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MG
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 220 120 0 1 {name=lMGVG20-30 lab=VG}
C {devices/lab_pin.sym} 180 150 0 0 {name=lMGG_EN-200 lab=G_EN}
C {devices/lab_pin.sym} 220 180 0 1 {name=lMGVSS2030 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=lMGVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MGD
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 420 120 0 1 {name=lMGDVG20-30 lab=VG}
C {devices/lab_pin.sym} 380 150 0 0 {name=lMGDGB-200 lab=GB}
C {devices/lab_pin.sym} 420 180 0 1 {name=lMGDVG2030 lab=VG}
C {devices/lab_pin.sym} 420 150 0 1 {name=lMGDVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MGT
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 620 120 0 1 {name=lMGTVR20-30 lab=VR}
C {devices/lab_pin.sym} 580 150 0 0 {name=lMGTVSS-200 lab=VSS}
C {devices/lab_pin.sym} 620 180 0 1 {name=lMGTVR2030 lab=VR}
C {devices/lab_pin.sym} 620 150 0 1 {name=lMGTVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MGDT
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 820 120 0 1 {name=lMGDTVR20-30 lab=VR}
C {devices/lab_pin.sym} 780 150 0 0 {name=lMGDTVSS-200 lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=lMGDTVR2030 lab=VR}
C {devices/lab_pin.sym} 820 150 0 1 {name=lMGDTVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA
L=0.15
W=8
nf=1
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
C {devices/lab_pin.sym} 20 270 0 1 {name=lMAVG20-30 lab=VG}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMAA_EN-200 lab=A_EN}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMAVM2030 lab=VM}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMAVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MADM
L=0.15
W=8
nf=1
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
C {devices/lab_pin.sym} 220 270 0 1 {name=lMADMVM20-30 lab=VM}
C {devices/lab_pin.sym} 180 300 0 0 {name=lMADMAB-200 lab=AB}
C {devices/lab_pin.sym} 220 330 0 1 {name=lMADMVM2030 lab=VM}
C {devices/lab_pin.sym} 220 300 0 1 {name=lMADMVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MAT
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 420 270 0 1 {name=lMATVR20-30 lab=VR}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMATVSS-200 lab=VSS}
C {devices/lab_pin.sym} 420 330 0 1 {name=lMATVR2030 lab=VR}
C {devices/lab_pin.sym} 420 300 0 1 {name=lMATVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MSM
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 620 270 0 1 {name=lMSMVM20-30 lab=VM}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMSMG_EN-200 lab=G_EN}
C {devices/lab_pin.sym} 620 330 0 1 {name=lMSMVSS2030 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=lMSMVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MOV
L=0.15
W=3
nf=1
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
C {devices/lab_pin.sym} 820 330 0 1 {name=lMOVVM2030 lab=VM}
C {devices/lab_pin.sym} 780 300 0 0 {name=lMOVGB-200 lab=GB}
C {devices/lab_pin.sym} 820 270 0 1 {name=lMOVVM20-30 lab=VM}
C {devices/lab_pin.sym} 820 300 0 1 {name=lMOVVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPR1
L=0.15
W=5.5
nf=1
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
C {devices/lab_pin.sym} 20 480 0 1 {name=lMPR1VR2030 lab=VR}
C {devices/lab_pin.sym} -20 450 0 0 {name=lMPR1VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 20 420 0 1 {name=lMPR1VR20-30 lab=VR}
C {devices/lab_pin.sym} 20 450 0 1 {name=lMPR1VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MPR2
L=0.15
W=5.5
nf=1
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
C {devices/lab_pin.sym} 220 480 0 1 {name=lMPR2VR2030 lab=VR}
C {devices/lab_pin.sym} 180 450 0 0 {name=lMPR2VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 220 420 0 1 {name=lMPR2VR20-30 lab=VR}
C {devices/lab_pin.sym} 220 450 0 1 {name=lMPR2VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MPG1
L=0.15
W=5.5
nf=1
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
C {devices/lab_pin.sym} 420 480 0 1 {name=lMPG1VG2030 lab=VG}
C {devices/lab_pin.sym} 380 450 0 0 {name=lMPG1VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 420 420 0 1 {name=lMPG1VG20-30 lab=VG}
C {devices/lab_pin.sym} 420 450 0 1 {name=lMPG1VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MPG2
L=0.15
W=5.5
nf=1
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
C {devices/lab_pin.sym} 620 480 0 1 {name=lMPG2VG2030 lab=VG}
C {devices/lab_pin.sym} 580 450 0 0 {name=lMPG2VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 620 420 0 1 {name=lMPG2VG20-30 lab=VG}
C {devices/lab_pin.sym} 620 450 0 1 {name=lMPG2VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MPM1
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 820 480 0 1 {name=lMPM1VM2030 lab=VM}
C {devices/lab_pin.sym} 780 450 0 0 {name=lMPM1VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 820 420 0 1 {name=lMPM1VM20-30 lab=VM}
C {devices/lab_pin.sym} 820 450 0 1 {name=lMPM1VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPM2
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 20 630 0 1 {name=lMPM2VM2030 lab=VM}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMPM2VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMPM2VM20-30 lab=VM}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMPM2VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPM3
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 220 630 0 1 {name=lMPM3VM2030 lab=VM}
C {devices/lab_pin.sym} 180 600 0 0 {name=lMPM3VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 220 570 0 1 {name=lMPM3VM20-30 lab=VM}
C {devices/lab_pin.sym} 220 600 0 1 {name=lMPM3VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPM4
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 420 630 0 1 {name=lMPM4VM2030 lab=VM}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMPM4VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMPM4VM20-30 lab=VM}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMPM4VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPM5
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 620 630 0 1 {name=lMPM5VM2030 lab=VM}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMPM5VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 620 570 0 1 {name=lMPM5VM20-30 lab=VM}
C {devices/lab_pin.sym} 620 600 0 1 {name=lMPM5VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPM6
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 820 630 0 1 {name=lMPM6VM2030 lab=VM}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMPM6VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 820 570 0 1 {name=lMPM6VM20-30 lab=VM}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMPM6VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPM7
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 20 780 0 1 {name=lMPM7VM2030 lab=VM}
C {devices/lab_pin.sym} -20 750 0 0 {name=lMPM7VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 20 720 0 1 {name=lMPM7VM20-30 lab=VM}
C {devices/lab_pin.sym} 20 750 0 1 {name=lMPM7VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MPM8
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 220 780 0 1 {name=lMPM8VM2030 lab=VM}
C {devices/lab_pin.sym} 180 750 0 0 {name=lMPM8VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 220 720 0 1 {name=lMPM8VM20-30 lab=VM}
C {devices/lab_pin.sym} 220 750 0 1 {name=lMPM8VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MPM9
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 420 780 0 1 {name=lMPM9VM2030 lab=VM}
C {devices/lab_pin.sym} 380 750 0 0 {name=lMPM9VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 420 720 0 1 {name=lMPM9VM20-30 lab=VM}
C {devices/lab_pin.sym} 420 750 0 1 {name=lMPM9VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPM10
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 620 780 0 1 {name=lMPM10VM2030 lab=VM}
C {devices/lab_pin.sym} 580 750 0 0 {name=lMPM10VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 620 720 0 1 {name=lMPM10VM20-30 lab=VM}
C {devices/lab_pin.sym} 620 750 0 1 {name=lMPM10VREF200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPM11
L=0.15
W=5
nf=1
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
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMPM11VM2030 lab=VM}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMPM11VDDA-200 lab=VDDA}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMPM11VM20-30 lab=VM}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMPM11VREF200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MSYBN
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 820 720 0 1 {name=lMSYBNSYB20-30 lab=SYB}
C {devices/lab_pin.sym} 780 750 0 0 {name=lMSYBNSY_EN-200 lab=SY_EN}
C {devices/lab_pin.sym} 820 780 0 1 {name=lMSYBNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 820 750 0 1 {name=lMSYBNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MSYBP
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 930 0 1 {name=lMSYBPSYB2030 lab=SYB}
C {devices/lab_pin.sym} -20 900 0 0 {name=lMSYBPSY_EN-200 lab=SY_EN}
C {devices/lab_pin.sym} 20 870 0 1 {name=lMSYBPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 20 900 0 1 {name=lMSYBPVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MGBN
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 220 870 0 1 {name=lMGBNGB20-30 lab=GB}
C {devices/lab_pin.sym} 180 900 0 0 {name=lMGBNG_EN-200 lab=G_EN}
C {devices/lab_pin.sym} 220 930 0 1 {name=lMGBNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=lMGBNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MGBP
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 420 930 0 1 {name=lMGBPGB2030 lab=GB}
C {devices/lab_pin.sym} 380 900 0 0 {name=lMGBPG_EN-200 lab=G_EN}
C {devices/lab_pin.sym} 420 870 0 1 {name=lMGBPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 420 900 0 1 {name=lMGBPVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MABN
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 620 870 0 1 {name=lMABNAB20-30 lab=AB}
C {devices/lab_pin.sym} 580 900 0 0 {name=lMABNA_EN-200 lab=A_EN}
C {devices/lab_pin.sym} 620 930 0 1 {name=lMABNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=lMABNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MABP
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 820 930 0 1 {name=lMABPAB2030 lab=AB}
C {devices/lab_pin.sym} 780 900 0 0 {name=lMABPA_EN-200 lab=A_EN}
C {devices/lab_pin.sym} 820 870 0 1 {name=lMABPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 820 900 0 1 {name=lMABPVDDA200 lab=VDDA}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VR}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VM}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=R_B}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=G_EN}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=SY_EN}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=A_EN}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=VREF}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=VSS}
