v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias of the common turn-off step} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p9001 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p9002 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p9003 lab=IB}
C {opin.sym} -200 120 0 0 {name=p9004 lab=NBS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=2
nf=1
mult=4
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l9005 lab=NBS}
C {lab_pin.sym} 180 0 0 0 {name=l9006 lab=IB}
C {lab_pin.sym} 220 -30 2 0 {name=l9007 lab=VIN}
C {lab_pin.sym} 220 0 2 0 {name=l9008 lab=VIN}
T {4 x the delay line's 10 uA mirror: 40 uA, so the sinks follow the same beta-multiplier current} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 -30 2 0 {name=l9009 lab=NBS}
C {lab_pin.sym} 600 0 0 0 {name=l9010 lab=NBS}
C {lab_pin.sym} 640 30 2 0 {name=l9011 lab=VSS}
C {lab_pin.sym} 640 0 2 0 {name=l9012 lab=VSS}
T {diode: 1/80 of each segment's 320 um sink, same L} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 2 0 {name=l9013 lab=NBS}
C {lab_pin.sym} 1040 30 2 0 {name=l9014 lab=VSS}
T {1.8 pF: holds NBS against the sinks' drain steps} 980 -110 0 0 0.25 0.25 {}
