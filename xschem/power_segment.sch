v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power segment} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=LX}
C {ipin.sym} -200 120 0 0 {name=p3 lab=HS_PU}
C {ipin.sym} -200 160 0 0 {name=p4 lab=HS_PD}
C {ipin.sym} -200 200 0 0 {name=p5 lab=LS_PU}
C {ipin.sym} -200 240 0 0 {name=p6 lab=LS_PD}
C {iopin.sym} -200 280 0 0 {name=p7 lab=HS_GATE}
C {iopin.sym} -200 320 0 0 {name=p8 lab=LS_GATE}
C {ipin.sym} -200 360 0 0 {name=p9 lab=LS_HOLD}
C {ipin.sym} -200 400 0 0 {name=p10 lab=HS_HOLD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=0.5
W=1000
nf=50
mult=5
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l0 lab=LX}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=HS_GATE}
C {lab_pin.sym} 220 -30 2 0 {name=l2 lab=VIN}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VIN}
T {one fifth of the high side, 5 x 1 mm (the kit bins stop at 1 mm), 0.25 ohm for the five} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=0.5
W=1000
nf=50
mult=2
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 -30 2 0 {name=l4 lab=LX}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=LS_GATE}
C {lab_pin.sym} 640 30 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VSS}
T {one fifth of the low side, 2 x 1 mm, 0.2 ohm for the five} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=0.5
W=40
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l8 lab=HS_GATE}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=HS_PU}
C {lab_pin.sym} 1060 -30 2 0 {name=l10 lab=VIN}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VIN}
T {high-side turn-off, weak: about 3 ns from full drive to threshold} 980 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=0.5
W=100
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 -30 2 0 {name=l12 lab=HS_GATE}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=HS_PD}
C {lab_pin.sym} 1480 30 2 0 {name=l14 lab=PDS}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=VSS}
T {high-side turn-on, strong} 1400 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 0 0 0 {name=M5
L=0.5
W=20
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 30 2 0 {name=l16 lab=LS_GATE}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=LS_PU}
C {lab_pin.sym} 1900 -30 2 0 {name=l18 lab=VIN}
C {lab_pin.sym} 1900 0 2 0 {name=l19 lab=VIN}
T {low-side turn-on, kept soft. After a short pulse the inductor current is negative and this edge pulls LX down from VIN, which drags the off high-side gates down through Cgd. At 80 um LX fell in under 1 ns and the high-side drive reached 0.63 V at ff_hot, at 20 um it stays near 0.36 V.} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M6
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l20 lab=LS_GATE}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=LS_PD}
C {lab_pin.sym} 2320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l23 lab=VSS}
T {low-side turn-off, weak: about 3 ns from full drive to threshold} 2240 -110 0 0 0.25 0.25 {}
C {capa.sym} 200 300 0 0 {name=C1
value=150f}
C {lab_pin.sym} 200 270 2 0 {name=l24 lab=HS_GATE}
C {lab_pin.sym} 200 330 2 0 {name=l25 lab=VSS}
T {estimated wire load, gate straps over the switch array} 140 190 0 0 0.25 0.25 {}
C {capa.sym} 620 300 0 0 {name=C2
value=80f}
C {lab_pin.sym} 620 270 2 0 {name=l26 lab=LS_GATE}
C {lab_pin.sym} 620 330 2 0 {name=l27 lab=VSS}
T {estimated wire load, gate straps over the switch array} 560 190 0 0 0.25 0.25 {}
C {capa.sym} 1040 300 0 0 {name=C3
value=400f}
C {lab_pin.sym} 1040 270 2 0 {name=l28 lab=LX}
C {lab_pin.sym} 1040 330 2 0 {name=l29 lab=VSS}
T {estimated wire load, the segment's LX strap to the pad} 980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 300 0 0 {name=M7
L=0.5
W=40
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 270 2 0 {name=l30 lab=LS_GATE}
C {lab_pin.sym} 1440 300 0 0 {name=l31 lab=LS_HOLD}
C {lab_pin.sym} 1480 330 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1480 300 2 0 {name=l33 lab=VSS}
T {low-side hold-off from the first high-side segment's turn-on command: a hard LX edge lifts the gate past 0.5 V through Cgd against the weak turn-off device} 1400 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 300 0 0 {name=M8
L=0.5
W=60
nf=6
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 330 2 0 {name=l34 lab=HS_GATE}
C {lab_pin.sym} 1860 300 0 0 {name=l35 lab=HS_HOLD}
C {lab_pin.sym} 1900 270 2 0 {name=l36 lab=VIN}
C {lab_pin.sym} 1900 300 2 0 {name=l37 lab=VIN}
T {high-side hold-off from the first low-side segment's turn-on command} 1820 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 300 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 2 0 {name=l38 lab=VIN}
C {lab_pin.sym} 2300 330 2 0 {name=l39 lab=HS_GATE}
T {1.8 pF gate to VIN: the gate follows VIN bounce at commutation instead of re-crossing 0.5 V of drive} 2240 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 270 2 0 {name=l40 lab=LS_GATE}
C {lab_pin.sym} 2720 330 2 0 {name=l41 lab=VSS}
T {1.8 pF gate to VSS: divides the LX step that reaches an off gate through Cgd} 2660 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M9
L=0.5
W=300
nf=30
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 630 2 0 {name=l42 lab=HS_GATE}
C {lab_pin.sym} 180 600 0 0 {name=l43 lab=HS_CLAMPB}
C {lab_pin.sym} 220 570 2 0 {name=l44 lab=VIN}
C {lab_pin.sym} 220 600 2 0 {name=l45 lab=VIN}
T {high-side hold clamp, on from the gate reaching VIN until the next turn-on. At 300 um the Cgd kick of a falling LX leaves about 0.1 V of drive on an off gate.} 140 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 600 0 0 {name=M10
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 630 2 0 {name=l46 lab=HS_SENSE}
C {lab_pin.sym} 600 600 0 0 {name=l47 lab=HS_GATE}
C {lab_pin.sym} 640 570 2 0 {name=l48 lab=VIN}
C {lab_pin.sym} 640 600 2 0 {name=l49 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 600 0 0 {name=M11
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 570 2 0 {name=l50 lab=HS_SENSE}
C {lab_pin.sym} 1020 600 0 0 {name=l51 lab=HS_GATE}
C {lab_pin.sym} 1060 630 2 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1060 600 2 0 {name=l53 lab=VSS}
T {gate sense, high while the switch has drive. The long NMOS puts the trip near |Vth| of drive, so the slope of the soft turn-off is kept above it.} 560 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 600 0 0 {name=M12
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 630 2 0 {name=l54 lab=HS_NOR}
C {lab_pin.sym} 1440 600 0 0 {name=l55 lab=HS_SENSE}
C {lab_pin.sym} 1480 570 2 0 {name=l56 lab=VIN}
C {lab_pin.sym} 1480 600 2 0 {name=l57 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 600 0 0 {name=M13
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 630 2 0 {name=l58 lab=HS_ARM}
C {lab_pin.sym} 1860 600 0 0 {name=l59 lab=HS_PU}
C {lab_pin.sym} 1900 570 2 0 {name=l60 lab=HS_NOR}
C {lab_pin.sym} 1900 600 2 0 {name=l61 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 600 0 0 {name=M14
L=0.5
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 570 2 0 {name=l62 lab=HS_ARM}
C {lab_pin.sym} 2280 600 0 0 {name=l63 lab=HS_PU}
C {lab_pin.sym} 2320 630 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2320 600 2 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 600 0 0 {name=M15
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2740 570 2 0 {name=l66 lab=HS_ARM}
C {lab_pin.sym} 2700 600 0 0 {name=l67 lab=HS_SENSE}
C {lab_pin.sym} 2740 630 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2740 600 2 0 {name=l69 lab=VSS}
T {arm: turn-off commanded (HS_PU low) and gate sensed off. HS_PU sits next to the output so that a falling HS_ARM does not kick HS_SENSE.} 1400 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M16
L=0.5
W=48
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 930 2 0 {name=l70 lab=HS_CLAMPB}
C {lab_pin.sym} 180 900 0 0 {name=l71 lab=HS_ARM}
C {lab_pin.sym} 220 870 2 0 {name=l72 lab=VIN}
C {lab_pin.sym} 220 900 2 0 {name=l73 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 900 0 0 {name=M17
L=0.5
W=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 870 2 0 {name=l74 lab=HS_CLAMPB}
C {lab_pin.sym} 600 900 0 0 {name=l75 lab=HS_ARM}
C {lab_pin.sym} 640 930 2 0 {name=l76 lab=VSS}
C {lab_pin.sym} 640 900 2 0 {name=l77 lab=VSS}
T {clamp driver. The 48 um pull-up and M14 turn the clamp off within the predriver's non-overlap, before HS_PD starts the turn-on.} 140 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M18
L=0.5
W=100
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1170 2 0 {name=l78 lab=LS_GATE}
C {lab_pin.sym} 180 1200 0 0 {name=l79 lab=LS_CLAMP}
C {lab_pin.sym} 220 1230 2 0 {name=l80 lab=VSS}
C {lab_pin.sym} 220 1200 2 0 {name=l81 lab=VSS}
T {low-side hold clamp, on from the gate reaching VSS until the next turn-on. At 100 um a rising LX lifts an off gate by under 0.1 V.} 140 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1200 0 0 {name=M19
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1170 2 0 {name=l82 lab=LS_SENSE}
C {lab_pin.sym} 600 1200 0 0 {name=l83 lab=LS_GATE}
C {lab_pin.sym} 640 1230 2 0 {name=l84 lab=VSS}
C {lab_pin.sym} 640 1200 2 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1200 0 0 {name=M20
L=4
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 1230 2 0 {name=l86 lab=LS_SENSE}
C {lab_pin.sym} 1020 1200 0 0 {name=l87 lab=LS_GATE}
C {lab_pin.sym} 1060 1170 2 0 {name=l88 lab=VIN}
C {lab_pin.sym} 1060 1200 2 0 {name=l89 lab=VIN}
T {gate sense, low while the switch has drive. The long PMOS puts the trip near Vth of drive.} 560 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1200 0 0 {name=M21
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 1170 2 0 {name=l90 lab=LS_NAND}
C {lab_pin.sym} 1440 1200 0 0 {name=l91 lab=LS_SENSE}
C {lab_pin.sym} 1480 1230 2 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1480 1200 2 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1200 0 0 {name=M22
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 1170 2 0 {name=l94 lab=LS_ARMB}
C {lab_pin.sym} 1860 1200 0 0 {name=l95 lab=LS_PD}
C {lab_pin.sym} 1900 1230 2 0 {name=l96 lab=LS_NAND}
C {lab_pin.sym} 1900 1200 2 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1200 0 0 {name=M23
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1230 2 0 {name=l98 lab=LS_ARMB}
C {lab_pin.sym} 2280 1200 0 0 {name=l99 lab=LS_PD}
C {lab_pin.sym} 2320 1170 2 0 {name=l100 lab=VIN}
C {lab_pin.sym} 2320 1200 2 0 {name=l101 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 1200 0 0 {name=M24
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2740 1230 2 0 {name=l102 lab=LS_ARMB}
C {lab_pin.sym} 2700 1200 0 0 {name=l103 lab=LS_SENSE}
C {lab_pin.sym} 2740 1170 2 0 {name=l104 lab=VIN}
C {lab_pin.sym} 2740 1200 2 0 {name=l105 lab=VIN}
T {arm: turn-off commanded (LS_PD high) and gate sensed off} 1400 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M25
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1530 2 0 {name=l106 lab=LS_CLAMP}
C {lab_pin.sym} 180 1500 0 0 {name=l107 lab=LS_ARMB}
C {lab_pin.sym} 220 1470 2 0 {name=l108 lab=VIN}
C {lab_pin.sym} 220 1500 2 0 {name=l109 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1500 0 0 {name=M26
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1470 2 0 {name=l110 lab=LS_CLAMP}
C {lab_pin.sym} 600 1500 0 0 {name=l111 lab=LS_ARMB}
C {lab_pin.sym} 640 1530 2 0 {name=l112 lab=VSS}
C {lab_pin.sym} 640 1500 2 0 {name=l113 lab=VSS}
T {clamp driver. M23 and the 20 um pull-down turn the clamp off before LS_PU starts the turn-on.} 140 1390 0 0 0.25 0.25 {}
T {COMMON TURN-OFF STEP (high side): from HS_STEP, one cell before tap 0, the gate rises to the level at which this switch saturates near a fifth of the peak inductor current; the segment's own tap then turns it fully off} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=M28
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 970 2 0 {name=l9001 lab=STA}
C {lab_pin.sym} 180 1000 0 0 {name=l9002 lab=HS_STEP}
C {lab_pin.sym} 220 1030 2 0 {name=l9003 lab=VSS}
C {lab_pin.sym} 220 1000 2 0 {name=l9004 lab=VSS}
T {local buffer of the step line: small first stage} 140 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1000 0 0 {name=M29
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1030 2 0 {name=l9005 lab=STA}
C {lab_pin.sym} 600 1000 0 0 {name=l9006 lab=HS_STEP}
C {lab_pin.sym} 640 970 2 0 {name=l9007 lab=VIN}
C {lab_pin.sym} 640 1000 2 0 {name=l9008 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1000 0 0 {name=M30
L=0.5
W=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 970 2 0 {name=l9009 lab=ST}
C {lab_pin.sym} 1020 1000 0 0 {name=l9010 lab=STA}
C {lab_pin.sym} 1060 1030 2 0 {name=l9011 lab=VSS}
C {lab_pin.sym} 1060 1000 2 0 {name=l9012 lab=VSS}
T {ST: enables the sink} 980 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1000 0 0 {name=M31
L=0.5
W=12
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 1030 2 0 {name=l9013 lab=ST}
C {lab_pin.sym} 1440 1000 0 0 {name=l9014 lab=STA}
C {lab_pin.sym} 1480 970 2 0 {name=l9015 lab=VIN}
C {lab_pin.sym} 1480 1000 2 0 {name=l9016 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1000 0 0 {name=M32
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 970 2 0 {name=l9017 lab=STBN}
C {lab_pin.sym} 1860 1000 0 0 {name=l9018 lab=ST}
C {lab_pin.sym} 1900 1030 2 0 {name=l9019 lab=VSS}
C {lab_pin.sym} 1900 1000 2 0 {name=l9020 lab=VSS}
T {STBN: drives M27 and M33, about 1 pF, in 0.3 ns} 1820 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1000 0 0 {name=M38
L=0.5
W=40
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1030 2 0 {name=l9021 lab=STBN}
C {lab_pin.sym} 2280 1000 0 0 {name=l9022 lab=ST}
C {lab_pin.sym} 2320 970 2 0 {name=l9023 lab=VIN}
C {lab_pin.sym} 2320 1000 2 0 {name=l9024 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1400 0 0 {name=M27
L=0.5
W=300
nf=30
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 1370 2 0 {name=l9025 lab=PDS}
C {lab_pin.sym} 1440 1400 0 0 {name=l9026 lab=STBN}
C {lab_pin.sym} 1480 1430 2 0 {name=l9027 lab=VSS}
C {lab_pin.sym} 1480 1400 2 0 {name=l9028 lab=VSS}
T {series switch under M4: opens the strong pull-down for the step; 300 um keeps the turn-on pull-down within 1.3x of M4 alone} 1400 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1400 0 0 {name=M33
L=0.5
W=400
nf=40
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1430 2 0 {name=l9029 lab=DS}
C {lab_pin.sym} 180 1400 0 0 {name=l9030 lab=STBN}
C {lab_pin.sym} 220 1370 2 0 {name=l9031 lab=VIN}
C {lab_pin.sym} 220 1400 2 0 {name=l9032 lab=VIN}
T {enable of the diode: 400 um passes its 40 mA start and drops under 0.1 V at the end} 140 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1400 0 0 {name=M34
L=0.5
W=1500
nf=150
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1430 2 0 {name=l9033 lab=HS_GATE}
C {lab_pin.sym} 600 1400 0 0 {name=l9034 lab=HS_GATE}
C {lab_pin.sym} 640 1370 2 0 {name=l9035 lab=DS}
C {lab_pin.sym} 640 1400 2 0 {name=l9036 lab=VIN}
T {diode: a 1/3.33 copy of the 5 mm switch, wide so that it lifts the 9 pF gate to the level within about a cell} 560 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1400 0 0 {name=M35
L=0.5
W=60
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 1370 2 0 {name=l9037 lab=HS_GATE}
C {lab_pin.sym} 1020 1400 0 0 {name=l9038 lab=ST}
C {lab_pin.sym} 1060 1430 2 0 {name=l9039 lab=K1}
C {lab_pin.sym} 1060 1400 2 0 {name=l9040 lab=VSS}
T {sink enables: from the step (ST) until the segment's own turn-off command (HS_PU low)} 980 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1400 0 0 {name=M36
L=0.5
W=40
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 1370 2 0 {name=l9041 lab=K1}
C {lab_pin.sym} 1860 1400 0 0 {name=l9042 lab=HS_PU}
C {lab_pin.sym} 1900 1430 2 0 {name=l9043 lab=K2}
C {lab_pin.sym} 1900 1400 2 0 {name=l9044 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1400 0 0 {name=M37
L=0.5
W=320
nf=32
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1370 2 0 {name=l9045 lab=K2}
C {lab_pin.sym} 2280 1400 0 0 {name=l9046 lab=NBS}
C {lab_pin.sym} 2320 1430 2 0 {name=l9047 lab=VSS}
C {lab_pin.sym} 2320 1400 2 0 {name=l9048 lab=VSS}
T {sink: 80x the 40 uA of step_bias, 3.2 mA. It holds the diode back, so that when the taps come the gate stands where the five switches saturate at 0.83 to 1.18 of the peak inductor current (commutation bench: 0.94 tt, 0.83 ss_cold, 1.18 ff_hot); the gate is then still rising toward the mirror point, about 53 mA over five} 2240 1290 0 0 0.25 0.25 {}
C {ipin.sym} -200 440 0 0 {name=p9049 lab=HS_STEP}
C {ipin.sym} -200 480 0 0 {name=p9050 lab=NBS}
