v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate sensor, high side} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=GATE}
C {opin.sym} -200 120 0 0 {name=p3 lab=OFF}
T {skewed: the gate counts as off only near VIN} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1a
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=ONS}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M1b
L=0.5
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=ONS}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=VIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M2a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=OFF}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=ONS}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M2b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=OFF}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=ONS}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=VIN}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=VIN}
