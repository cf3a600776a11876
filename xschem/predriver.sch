v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predriver} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IN}
C {opin.sym} -200 120 0 0 {name=p3 lab=PU}
C {opin.sym} -200 160 0 0 {name=p4 lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=INB}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
T {input buffer, light load on the tap} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=INB}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=VIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=INB}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=A}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=INB}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=VIN}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 0 0 0 {name=M5
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 -30 2 0 {name=l16 lab=AB}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1900 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1900 0 2 0 {name=l19 lab=VSS}
T {non-overlap delay, about 0.3 ns} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=M6
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 30 2 0 {name=l20 lab=AB}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=A}
C {lab_pin.sym} 2320 -30 2 0 {name=l22 lab=VIN}
C {lab_pin.sym} 2320 0 2 0 {name=l23 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M7
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l24 lab=AD}
C {lab_pin.sym} 180 300 0 0 {name=l25 lab=AB}
C {lab_pin.sym} 220 330 2 0 {name=l26 lab=VSS}
C {lab_pin.sym} 220 300 2 0 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 300 0 0 {name=M8
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 330 2 0 {name=l28 lab=AD}
C {lab_pin.sym} 600 300 0 0 {name=l29 lab=AB}
C {lab_pin.sym} 640 270 2 0 {name=l30 lab=VIN}
C {lab_pin.sym} 640 300 2 0 {name=l31 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 300 0 0 {name=M9
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 270 2 0 {name=l32 lab=PUN}
C {lab_pin.sym} 1020 300 0 0 {name=l33 lab=A}
C {lab_pin.sym} 1060 330 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1060 300 2 0 {name=l35 lab=VSS}
T {NOR: pull-up gate rises first, falls last} 980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 300 0 0 {name=M10
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 270 2 0 {name=l36 lab=PUN}
C {lab_pin.sym} 1440 300 0 0 {name=l37 lab=AD}
C {lab_pin.sym} 1480 330 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1480 300 2 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 300 0 0 {name=M11
L=0.5
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 330 2 0 {name=l40 lab=PUN}
C {lab_pin.sym} 1860 300 0 0 {name=l41 lab=A}
C {lab_pin.sym} 1900 270 2 0 {name=l42 lab=NOR1}
C {lab_pin.sym} 1900 300 2 0 {name=l43 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 300 0 0 {name=M12
L=0.5
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 330 2 0 {name=l44 lab=NOR1}
C {lab_pin.sym} 2280 300 0 0 {name=l45 lab=AD}
C {lab_pin.sym} 2320 270 2 0 {name=l46 lab=VIN}
C {lab_pin.sym} 2320 300 2 0 {name=l47 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M13
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l48 lab=PDN}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=A}
C {lab_pin.sym} 220 630 2 0 {name=l50 lab=NAND1}
C {lab_pin.sym} 220 600 2 0 {name=l51 lab=VSS}
T {NAND: pull-down gate rises last, falls first} 140 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 600 0 0 {name=M14
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 570 2 0 {name=l52 lab=NAND1}
C {lab_pin.sym} 600 600 0 0 {name=l53 lab=AD}
C {lab_pin.sym} 640 630 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 640 600 2 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 600 0 0 {name=M15
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 630 2 0 {name=l56 lab=PDN}
C {lab_pin.sym} 1020 600 0 0 {name=l57 lab=A}
C {lab_pin.sym} 1060 570 2 0 {name=l58 lab=VIN}
C {lab_pin.sym} 1060 600 2 0 {name=l59 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 600 0 0 {name=M16
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 630 2 0 {name=l60 lab=PDN}
C {lab_pin.sym} 1440 600 0 0 {name=l61 lab=AD}
C {lab_pin.sym} 1480 570 2 0 {name=l62 lab=VIN}
C {lab_pin.sym} 1480 600 2 0 {name=l63 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 600 0 0 {name=M17
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 570 2 0 {name=l64 lab=PU}
C {lab_pin.sym} 1860 600 0 0 {name=l65 lab=PUN}
C {lab_pin.sym} 1900 630 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1900 600 2 0 {name=l67 lab=VSS}
T {output stages, 0.3 pF of final-driver gate in 0.3 ns} 1820 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 600 0 0 {name=M18
L=0.5
W=16
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 630 2 0 {name=l68 lab=PU}
C {lab_pin.sym} 2280 600 0 0 {name=l69 lab=PUN}
C {lab_pin.sym} 2320 570 2 0 {name=l70 lab=VIN}
C {lab_pin.sym} 2320 600 2 0 {name=l71 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=M19
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 870 2 0 {name=l72 lab=PD}
C {lab_pin.sym} 180 900 0 0 {name=l73 lab=PDN}
C {lab_pin.sym} 220 930 2 0 {name=l74 lab=VSS}
C {lab_pin.sym} 220 900 2 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 900 0 0 {name=M20
L=0.5
W=16
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 930 2 0 {name=l76 lab=PD}
C {lab_pin.sym} 600 900 0 0 {name=l77 lab=PDN}
C {lab_pin.sym} 640 870 2 0 {name=l78 lab=VIN}
C {lab_pin.sym} 640 900 2 0 {name=l79 lab=VIN}
