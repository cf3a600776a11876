v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp} -40 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=AVIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {opin.sym} -200 160 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l0 lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 220 -30 2 0 {name=l2 lab=AVIN}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=AVIN}
T {bias diode, takes 10 uA from IB} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=2
W=10
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=TAIL}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=AVIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=AVIN}
T {tail 20 uA} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=1
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l8 lab=D1}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 1060 -30 2 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=AVIN}
T {PMOS pair for inputs near 0.6 V, wide for gm at ss_cold} 980 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=1
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=D2}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=M5
L=1
W=6
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 -30 2 0 {name=l16 lab=D1}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 1900 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1900 0 2 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M6
L=1
W=6
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l20 lab=D2}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 2320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=M7
L=1
W=30
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 330 2 0 {name=l24 lab=OUT}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 220 390 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 220 360 2 0 {name=l27 lab=VSS}
T {second stage 50 uA, five times the density of XM5 for a low offset} 140 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 360 0 0 {name=M8
L=2
W=25
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 390 2 0 {name=l28 lab=OUT}
C {lab_pin.sym} 600 360 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 640 330 2 0 {name=l30 lab=AVIN}
C {lab_pin.sym} 640 360 2 0 {name=l31 lab=AVIN}
C {sky130_fd_pr/res_high_po.sym} 1040 360 0 0 {name=R1
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 330 2 0 {name=l32 lab=D2}
C {lab_pin.sym} 1040 390 2 0 {name=l33 lab=DZ}
C {lab_pin.sym} 1020 360 0 0 {name=l34 lab=VSS}
T {3 kOhm, near 1/gm of XM7, so the Miller zero stays far out} 980 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 360 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 330 2 0 {name=l35 lab=DZ}
C {lab_pin.sym} 1460 390 2 0 {name=l36 lab=OUT}
T {1.8 pF Miller capacitor, GBW 9 MHz at ss_cold} 1400 250 0 0 0.25 0.25 {}
