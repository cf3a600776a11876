v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=AVIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -200 80 0 0 {name=p2 lab=IB_EA}
C {opin.sym} -200 120 0 0 {name=p3 lab=IB_CMP}
C {opin.sym} -200 160 0 0 {name=p4 lab=IB_RAMP}
C {opin.sym} -200 200 0 0 {name=p5 lab=IB_DLY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=VN}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=VN}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
T {reference diode, moderate inversion to hold the corner spread near 2.2x} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=2
W=40
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 -30 2 0 {name=l4 lab=VP}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=VN}
C {lab_pin.sym} 640 30 2 0 {name=l6 lab=NS}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VSS}
T {four times XM1} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R1
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -30 2 0 {name=l8 lab=NS}
C {lab_pin.sym} 1040 30 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VSS}
T {8.9 kOhm sets 10 uA at tt, current goes as 1/R^2} 980 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M3
L=4
W=10
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l11 lab=VP}
C {lab_pin.sym} 1440 0 0 0 {name=l12 lab=VP}
C {lab_pin.sym} 1480 -30 2 0 {name=l13 lab=AVIN}
C {lab_pin.sym} 1480 0 2 0 {name=l14 lab=AVIN}
T {L=4 keeps the mirror error small over 2.7 to 4.2 V} 1400 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=M4
L=4
W=10
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 30 2 0 {name=l15 lab=VN}
C {lab_pin.sym} 1860 0 0 0 {name=l16 lab=VP}
C {lab_pin.sym} 1900 -30 2 0 {name=l17 lab=AVIN}
C {lab_pin.sym} 1900 0 2 0 {name=l18 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M5
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l19 lab=IB_EA}
C {lab_pin.sym} 2280 0 0 0 {name=l20 lab=VN}
C {lab_pin.sym} 2320 30 2 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l22 lab=VSS}
T {outputs, one copy of XM1 each} 2240 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=M6
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 330 2 0 {name=l23 lab=IB_CMP}
C {lab_pin.sym} 180 360 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 220 390 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 220 360 2 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 360 0 0 {name=M7
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 330 2 0 {name=l27 lab=IB_RAMP}
C {lab_pin.sym} 600 360 0 0 {name=l28 lab=VN}
C {lab_pin.sym} 640 390 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 640 360 2 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 360 0 0 {name=M8
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 330 2 0 {name=l31 lab=IB_DLY}
C {lab_pin.sym} 1020 360 0 0 {name=l32 lab=VN}
C {lab_pin.sym} 1060 390 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1060 360 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 360 0 0 {name=M9
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 390 2 0 {name=l35 lab=SU}
C {lab_pin.sym} 1440 360 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1480 330 2 0 {name=l37 lab=SERIES}
C {lab_pin.sym} 1480 360 2 0 {name=l38 lab=AVIN}
T {start-up pull-up, two L=20 in series for about 1 uA} 1400 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 360 0 0 {name=M12
L=20
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 390 2 0 {name=l39 lab=SERIES}
C {lab_pin.sym} 1860 360 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1900 330 2 0 {name=l41 lab=AVIN}
C {lab_pin.sym} 1900 360 2 0 {name=l42 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 360 0 0 {name=M10
L=1
W=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 330 2 0 {name=l43 lab=SU}
C {lab_pin.sym} 2280 360 0 0 {name=l44 lab=VN}
C {lab_pin.sym} 2320 390 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2320 360 2 0 {name=l46 lab=VSS}
T {pulls SU low once VN is up} 2240 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 720 0 0 {name=M11
L=1
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 690 2 0 {name=l47 lab=VP}
C {lab_pin.sym} 180 720 0 0 {name=l48 lab=SU}
C {lab_pin.sym} 220 750 2 0 {name=l49 lab=VN}
C {lab_pin.sym} 220 720 2 0 {name=l50 lab=VSS}
T {start-up device, off with SU below VN} 140 610 0 0 0.25 0.25 {}
