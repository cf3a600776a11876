v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=AVIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {opin.sym} -200 160 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l0 lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 220 -30 2 0 {name=l2 lab=AVIN}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=AVIN}
T {bias diode, 10 uA from the bias block} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=1
W=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=TAIL}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=AVIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=AVIN}
T {40 uA tail} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=0.5
W=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l8 lab=LEFT}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 1060 -30 2 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=TAIL}
T {PMOS pair in its own well, tied to TAIL for headroom at 2.7 V minimum length keeps the threshold low enough for 1.5 V inputs at ss_cold} 980 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=0.5
W=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=FIRST}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=M5
L=0.75
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 -30 2 0 {name=l16 lab=LEFT}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=LEFT}
C {lab_pin.sym} 1900 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1900 0 2 0 {name=l19 lab=VSS}
T {W/L of 4 holds LEFT low enough for 0.3 V inputs, L = 0.75 um trades speed for a 7 mV offset} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M6
L=0.75
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l20 lab=FIRST}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=LEFT}
C {lab_pin.sym} 2320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=M7
L=0.75
W=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 330 2 0 {name=l24 lab=SECOND}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=FIRST}
C {lab_pin.sym} 220 390 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 220 360 2 0 {name=l27 lab=VSS}
T {second stage, 40 uA, twice the load device for zero systematic offset} 140 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 360 0 0 {name=M8
L=1
W=16
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 390 2 0 {name=l28 lab=SECOND}
C {lab_pin.sym} 600 360 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 640 330 2 0 {name=l30 lab=AVIN}
C {lab_pin.sym} 640 360 2 0 {name=l31 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 360 0 0 {name=M9
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 330 2 0 {name=l32 lab=BUF1}
C {lab_pin.sym} 1020 360 0 0 {name=l33 lab=SECOND}
C {lab_pin.sym} 1060 390 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1060 360 2 0 {name=l35 lab=VSS}
T {output buffer} 980 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 360 0 0 {name=M10
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 390 2 0 {name=l36 lab=BUF1}
C {lab_pin.sym} 1440 360 0 0 {name=l37 lab=SECOND}
C {lab_pin.sym} 1480 330 2 0 {name=l38 lab=AVIN}
C {lab_pin.sym} 1480 360 2 0 {name=l39 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 360 0 0 {name=M11
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 330 2 0 {name=l40 lab=BUF2}
C {lab_pin.sym} 1860 360 0 0 {name=l41 lab=BUF1}
C {lab_pin.sym} 1900 390 2 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1900 360 2 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 360 0 0 {name=M12
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 390 2 0 {name=l44 lab=BUF2}
C {lab_pin.sym} 2280 360 0 0 {name=l45 lab=BUF1}
C {lab_pin.sym} 2320 330 2 0 {name=l46 lab=AVIN}
C {lab_pin.sym} 2320 360 2 0 {name=l47 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 720 0 0 {name=M13
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 690 2 0 {name=l48 lab=OUT}
C {lab_pin.sym} 180 720 0 0 {name=l49 lab=BUF2}
C {lab_pin.sym} 220 750 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 220 720 2 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 720 0 0 {name=M14
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 750 2 0 {name=l52 lab=OUT}
C {lab_pin.sym} 600 720 0 0 {name=l53 lab=BUF2}
C {lab_pin.sym} 640 690 2 0 {name=l54 lab=AVIN}
C {lab_pin.sym} 640 720 2 0 {name=l55 lab=AVIN}
