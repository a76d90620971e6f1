v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINP
L=0.26
W=10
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
C {devices/lab_pin.sym} 20 30 0 1 {name=lMINPDP2030 lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMINPINP-200 lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMINPCS20-30 lab=CS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMINPCS200 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MINN
L=0.26
W=10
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
C {devices/lab_pin.sym} 220 30 0 1 {name=lMINNDN2030 lab=DN}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMINNINN-200 lab=INN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMINNCS20-30 lab=CS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMINNCS200 lab=CS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MBIAS
L=0.5
W=4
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
C {devices/lab_pin.sym} 420 30 0 1 {name=lMBIASIBIAS2030 lab=IBIAS}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMBIASIBIAS-200 lab=IBIAS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMBIASVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMBIASVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTAIL
L=0.5
W=12
nf=12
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
C {devices/lab_pin.sym} 620 30 0 1 {name=lMTAILCS2030 lab=CS}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMTAILIBIAS-200 lab=IBIAS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMTAILX20-30 lab=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMTAILVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MKEEP
L=0.5
W=6
nf=2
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
C {devices/lab_pin.sym} 820 30 0 1 {name=lMKEEPCS2030 lab=CS}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMKEEPIBIAS-200 lab=IBIAS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMKEEPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMKEEPVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MSW
L=0.15
W=2
nf=2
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
C {devices/lab_pin.sym} 20 180 0 1 {name=lMSWX2030 lab=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=lMSWCLKB-200 lab=CLKB}
C {devices/lab_pin.sym} 20 120 0 1 {name=lMSWVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 20 150 0 1 {name=lMSWVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MDEC
L=6
W=10
nf=2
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
C {devices/lab_pin.sym} 220 180 0 1 {name=lMDECVDDA2030 lab=VDDA}
C {devices/lab_pin.sym} 180 150 0 0 {name=lMDECIBIAS-200 lab=IBIAS}
C {devices/lab_pin.sym} 220 120 0 1 {name=lMDECVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 220 150 0 1 {name=lMDECVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MRP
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
C {devices/lab_pin.sym} 420 120 0 1 {name=lMRPDP20-30 lab=DP}
C {devices/lab_pin.sym} 380 150 0 0 {name=lMRPCLKB-200 lab=CLKB}
C {devices/lab_pin.sym} 420 180 0 1 {name=lMRPVSS2030 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=lMRPVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MRN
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
C {devices/lab_pin.sym} 620 120 0 1 {name=lMRNDN20-30 lab=DN}
C {devices/lab_pin.sym} 580 150 0 0 {name=lMRNCLKB-200 lab=CLKB}
C {devices/lab_pin.sym} 620 180 0 1 {name=lMRNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 1 {name=lMRNVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=MLP
L=0.26
W=8
nf=8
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
C {devices/lab_pin.sym} 820 120 0 1 {name=lMLPSP20-30 lab=SP}
C {devices/lab_pin.sym} 780 150 0 0 {name=lMLPDP-200 lab=DP}
C {devices/lab_pin.sym} 820 180 0 1 {name=lMLPVSS2030 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=lMLPVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MLN
L=0.26
W=8
nf=8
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
C {devices/lab_pin.sym} 20 270 0 1 {name=lMLNSN20-30 lab=SN}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMLNDN-200 lab=DN}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMLNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMLNVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MXNP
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
C {devices/lab_pin.sym} 220 270 0 1 {name=lMXNPLP20-30 lab=LP}
C {devices/lab_pin.sym} 180 300 0 0 {name=lMXNPLN-200 lab=LN}
C {devices/lab_pin.sym} 220 330 0 1 {name=lMXNPSP2030 lab=SP}
C {devices/lab_pin.sym} 220 300 0 1 {name=lMXNPVSS200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MXNN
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
C {devices/lab_pin.sym} 420 270 0 1 {name=lMXNNLN20-30 lab=LN}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMXNNLP-200 lab=LP}
C {devices/lab_pin.sym} 420 330 0 1 {name=lMXNNSN2030 lab=SN}
C {devices/lab_pin.sym} 420 300 0 1 {name=lMXNNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MXPP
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
C {devices/lab_pin.sym} 620 330 0 1 {name=lMXPPLP2030 lab=LP}
C {devices/lab_pin.sym} 580 300 0 0 {name=lMXPPLN-200 lab=LN}
C {devices/lab_pin.sym} 620 270 0 1 {name=lMXPPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 620 300 0 1 {name=lMXPPVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MXPN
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
C {devices/lab_pin.sym} 820 330 0 1 {name=lMXPNLN2030 lab=LN}
C {devices/lab_pin.sym} 780 300 0 0 {name=lMXPNLP-200 lab=LP}
C {devices/lab_pin.sym} 820 270 0 1 {name=lMXPNVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 820 300 0 1 {name=lMXPNVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MSLP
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
C {devices/lab_pin.sym} 20 480 0 1 {name=lMSLPLP2030 lab=LP}
C {devices/lab_pin.sym} -20 450 0 0 {name=lMSLPCLK-200 lab=CLK}
C {devices/lab_pin.sym} 20 420 0 1 {name=lMSLPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 20 450 0 1 {name=lMSLPVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MSLN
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
C {devices/lab_pin.sym} 220 480 0 1 {name=lMSLNLN2030 lab=LN}
C {devices/lab_pin.sym} 180 450 0 0 {name=lMSLNCLK-200 lab=CLK}
C {devices/lab_pin.sym} 220 420 0 1 {name=lMSLNVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 220 450 0 1 {name=lMSLNVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MSSP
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
C {devices/lab_pin.sym} 420 480 0 1 {name=lMSSPSP2030 lab=SP}
C {devices/lab_pin.sym} 380 450 0 0 {name=lMSSPCLK-200 lab=CLK}
C {devices/lab_pin.sym} 420 420 0 1 {name=lMSSPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 420 450 0 1 {name=lMSSPVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MSSN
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
C {devices/lab_pin.sym} 620 480 0 1 {name=lMSSNSN2030 lab=SN}
C {devices/lab_pin.sym} 580 450 0 0 {name=lMSSNCLK-200 lab=CLK}
C {devices/lab_pin.sym} 620 420 0 1 {name=lMSSNVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 620 450 0 1 {name=lMSSNVDDA200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MOPP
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
C {devices/lab_pin.sym} 820 480 0 1 {name=lMOPPOUTP2030 lab=OUTP}
C {devices/lab_pin.sym} 780 450 0 0 {name=lMOPPLN-200 lab=LN}
C {devices/lab_pin.sym} 820 420 0 1 {name=lMOPPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 820 450 0 1 {name=lMOPPVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MOPN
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
C {devices/lab_pin.sym} 20 570 0 1 {name=lMOPNOUTP20-30 lab=OUTP}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMOPNLN-200 lab=LN}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMOPNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMOPNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MONP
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
C {devices/lab_pin.sym} 220 630 0 1 {name=lMONPOUTN2030 lab=OUTN}
C {devices/lab_pin.sym} 180 600 0 0 {name=lMONPLP-200 lab=LP}
C {devices/lab_pin.sym} 220 570 0 1 {name=lMONPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 220 600 0 1 {name=lMONPVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MONN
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
C {devices/lab_pin.sym} 420 570 0 1 {name=lMONNOUTN20-30 lab=OUTN}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMONNLP-200 lab=LP}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMONNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMONNVSS200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MCKP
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
C {devices/lab_pin.sym} 620 630 0 1 {name=lMCKPCLKB2030 lab=CLKB}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMCKPCLK-200 lab=CLK}
C {devices/lab_pin.sym} 620 570 0 1 {name=lMCKPVDDA20-30 lab=VDDA}
C {devices/lab_pin.sym} 620 600 0 1 {name=lMCKPVDDA200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MCKN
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
C {devices/lab_pin.sym} 820 570 0 1 {name=lMCKNCLKB20-30 lab=CLKB}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMCKNCLK-200 lab=CLK}
C {devices/lab_pin.sym} 820 630 0 1 {name=lMCKNVSS2030 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMCKNVSS200 lab=VSS}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
