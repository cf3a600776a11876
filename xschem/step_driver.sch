v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step line driver} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IN}
C {opin.sym} -200 120 0 0 {name=p3 lab=OUT}
T {small load on the latch output} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=S1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M1b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=S1}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=VIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M2a
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=S2}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M2b
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=S2}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=VIN}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=VIN}
T {line driver: five 2/4 um inputs and 200 fF of wire} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=M3a
L=0.5
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 -30 2 0 {name=l16 lab=OUT}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=S2}
C {lab_pin.sym} 1900 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1900 0 2 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=M3b
L=0.5
W=16
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 30 2 0 {name=l20 lab=OUT}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 2320 -30 2 0 {name=l22 lab=VIN}
C {lab_pin.sym} 2320 0 2 0 {name=l23 lab=VIN}
