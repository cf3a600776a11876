v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compensator} -40 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=AVIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=VSENSE}
C {opin.sym} -200 120 0 0 {name=p3 lab=FB}
C {ipin.sym} -200 160 0 0 {name=p4 lab=VC}
C {ipin.sym} -200 200 0 0 {name=p5 lab=RANGE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=RANGE_N}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=RANGE}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
T {range buffer} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=0.5
W=3
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=RANGE_N}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=RANGE}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=AVIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=SEL_HIGH}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=RANGE_N}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=0.5
W=3
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 30 2 0 {name=l12 lab=SEL_HIGH}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=RANGE_N}
C {lab_pin.sym} 1480 -30 2 0 {name=l14 lab=AVIN}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=AVIN}
C {sky130_fd_pr/res_high_po.sym} 1880 0 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 -30 2 0 {name=l16 lab=VSENSE}
C {lab_pin.sym} 1880 30 2 0 {name=l17 lab=H1}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=VSS}
T {1.8 V set: R1 is four 100 kOhm units, the same unit as Rb} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -30 2 0 {name=l19 lab=H1}
C {lab_pin.sym} 2300 30 2 0 {name=l20 lab=H2}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R3
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 330 2 0 {name=l22 lab=H2}
C {lab_pin.sym} 200 390 2 0 {name=l23 lab=H3}
C {lab_pin.sym} 180 360 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R4
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 330 2 0 {name=l25 lab=H3}
C {lab_pin.sym} 620 390 2 0 {name=l26 lab=FB_HIGH}
C {lab_pin.sym} 600 360 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 360 0 0 {name=R5
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 330 2 0 {name=l28 lab=FB_HIGH}
C {lab_pin.sym} 1040 390 2 0 {name=l29 lab=H4}
C {lab_pin.sym} 1020 360 0 0 {name=l30 lab=VSS}
T {Rb, 2 units for 0.6 V at FB} 980 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 360 0 0 {name=R6
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 330 2 0 {name=l31 lab=H4}
C {lab_pin.sym} 1460 390 2 0 {name=l32 lab=BOT_HIGH}
C {lab_pin.sym} 1440 360 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 360 0 0 {name=R7
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 330 2 0 {name=l34 lab=VSENSE}
C {lab_pin.sym} 1880 390 2 0 {name=l35 lab=HR3}
C {lab_pin.sym} 1860 360 0 0 {name=l36 lab=VSS}
T {R3 80 kOhm with C3 4 pF, zero near 80 kHz} 1820 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 360 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2300 330 2 0 {name=l37 lab=HR3}
C {lab_pin.sym} 2300 390 2 0 {name=l38 lab=FB_HIGH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 200 690 2 0 {name=l39 lab=VC}
C {lab_pin.sym} 200 750 2 0 {name=l40 lab=HC1}
T {C1 27 pF with R2 470 kOhm, zero near 12 kHz} 140 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 620 720 0 0 {name=R8
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 690 2 0 {name=l41 lab=HC1}
C {lab_pin.sym} 620 750 2 0 {name=l42 lab=HR2_1}
C {lab_pin.sym} 600 720 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 720 0 0 {name=R9
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 690 2 0 {name=l44 lab=HR2_1}
C {lab_pin.sym} 1040 750 2 0 {name=l45 lab=HR2_2}
C {lab_pin.sym} 1020 720 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 720 0 0 {name=R10
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 690 2 0 {name=l47 lab=HR2_2}
C {lab_pin.sym} 1460 750 2 0 {name=l48 lab=HR2_3}
C {lab_pin.sym} 1440 720 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 720 0 0 {name=R11
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 690 2 0 {name=l50 lab=HR2_3}
C {lab_pin.sym} 1880 750 2 0 {name=l51 lab=HR2_4}
C {lab_pin.sym} 1860 720 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 720 0 0 {name=R12
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 690 2 0 {name=l53 lab=HR2_4}
C {lab_pin.sym} 2300 750 2 0 {name=l54 lab=FB_HIGH}
C {lab_pin.sym} 2280 720 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=C3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1050 2 0 {name=l56 lab=VC}
C {lab_pin.sym} 200 1110 2 0 {name=l57 lab=FB_HIGH}
T {C2 0.35 pF, pole near 1 MHz} 140 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1080 0 0 {name=M5
L=0.5
W=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1050 2 0 {name=l58 lab=FB}
C {lab_pin.sym} 600 1080 0 0 {name=l59 lab=SEL_HIGH}
C {lab_pin.sym} 640 1110 2 0 {name=l60 lab=FB_HIGH}
C {lab_pin.sym} 640 1080 2 0 {name=l61 lab=VSS}
T {FB switch carries no DC current} 560 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1080 0 0 {name=M6
L=0.5
W=50
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 1050 2 0 {name=l62 lab=BOT_HIGH}
C {lab_pin.sym} 1020 1080 0 0 {name=l63 lab=SEL_HIGH}
C {lab_pin.sym} 1060 1110 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1060 1080 2 0 {name=l65 lab=VSS}
T {ground switch, about 40 Ohm, 0.02% of Rb} 980 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1080 0 0 {name=R13
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1050 2 0 {name=l66 lab=VSENSE}
C {lab_pin.sym} 1460 1110 2 0 {name=l67 lab=L1}
C {lab_pin.sym} 1440 1080 0 0 {name=l68 lab=VSS}
T {1.0 V set: R1 is four 100 kOhm units, the same unit as Rb} 1400 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1080 0 0 {name=R14
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 1050 2 0 {name=l69 lab=L1}
C {lab_pin.sym} 1880 1110 2 0 {name=l70 lab=L2}
C {lab_pin.sym} 1860 1080 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 1080 0 0 {name=R15
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 1050 2 0 {name=l72 lab=L2}
C {lab_pin.sym} 2300 1110 2 0 {name=l73 lab=L3}
C {lab_pin.sym} 2280 1080 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1440 0 0 {name=R16
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1410 2 0 {name=l75 lab=L3}
C {lab_pin.sym} 200 1470 2 0 {name=l76 lab=FB_LOW}
C {lab_pin.sym} 180 1440 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 1440 0 0 {name=R17
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 1410 2 0 {name=l78 lab=FB_LOW}
C {lab_pin.sym} 620 1470 2 0 {name=l79 lab=L4}
C {lab_pin.sym} 600 1440 0 0 {name=l80 lab=VSS}
T {Rb, 6 units for 0.6 V at FB} 560 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1440 0 0 {name=R18
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1410 2 0 {name=l81 lab=L4}
C {lab_pin.sym} 1040 1470 2 0 {name=l82 lab=L5}
C {lab_pin.sym} 1020 1440 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 1440 0 0 {name=R19
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1410 2 0 {name=l84 lab=L5}
C {lab_pin.sym} 1460 1470 2 0 {name=l85 lab=L6}
C {lab_pin.sym} 1440 1440 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 1440 0 0 {name=R20
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 1410 2 0 {name=l87 lab=L6}
C {lab_pin.sym} 1880 1470 2 0 {name=l88 lab=L7}
C {lab_pin.sym} 1860 1440 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 1440 0 0 {name=R21
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 1410 2 0 {name=l90 lab=L7}
C {lab_pin.sym} 2300 1470 2 0 {name=l91 lab=L8}
C {lab_pin.sym} 2280 1440 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=R22
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1770 2 0 {name=l93 lab=L8}
C {lab_pin.sym} 200 1830 2 0 {name=l94 lab=BOT_LOW}
C {lab_pin.sym} 180 1800 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 1800 0 0 {name=R23
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 1770 2 0 {name=l96 lab=VSENSE}
C {lab_pin.sym} 620 1830 2 0 {name=l97 lab=LR3}
C {lab_pin.sym} 600 1800 0 0 {name=l98 lab=VSS}
T {R3 80 kOhm with C3 4 pF, zero near 80 kHz} 560 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1800 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1040 1770 2 0 {name=l99 lab=LR3}
C {lab_pin.sym} 1040 1830 2 0 {name=l100 lab=FB_LOW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1800 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 1460 1770 2 0 {name=l101 lab=VC}
C {lab_pin.sym} 1460 1830 2 0 {name=l102 lab=LC1}
T {C1 27 pF with R2 470 kOhm, zero near 12 kHz} 1400 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1800 0 0 {name=R24
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 1770 2 0 {name=l103 lab=LC1}
C {lab_pin.sym} 1880 1830 2 0 {name=l104 lab=LR2_1}
C {lab_pin.sym} 1860 1800 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 1800 0 0 {name=R25
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 1770 2 0 {name=l106 lab=LR2_1}
C {lab_pin.sym} 2300 1830 2 0 {name=l107 lab=LR2_2}
C {lab_pin.sym} 2280 1800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2160 0 0 {name=R26
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2130 2 0 {name=l109 lab=LR2_2}
C {lab_pin.sym} 200 2190 2 0 {name=l110 lab=LR2_3}
C {lab_pin.sym} 180 2160 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 2160 0 0 {name=R27
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 2130 2 0 {name=l112 lab=LR2_3}
C {lab_pin.sym} 620 2190 2 0 {name=l113 lab=LR2_4}
C {lab_pin.sym} 600 2160 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 2160 0 0 {name=R28
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 2130 2 0 {name=l115 lab=LR2_4}
C {lab_pin.sym} 1040 2190 2 0 {name=l116 lab=FB_LOW}
C {lab_pin.sym} 1020 2160 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2160 0 0 {name=C6 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 2130 2 0 {name=l118 lab=VC}
C {lab_pin.sym} 1460 2190 2 0 {name=l119 lab=FB_LOW}
T {C2 0.35 pF, pole near 1 MHz} 1400 2050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 2160 0 0 {name=M7
L=0.5
W=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 2130 2 0 {name=l120 lab=FB}
C {lab_pin.sym} 1860 2160 0 0 {name=l121 lab=RANGE_N}
C {lab_pin.sym} 1900 2190 2 0 {name=l122 lab=FB_LOW}
C {lab_pin.sym} 1900 2160 2 0 {name=l123 lab=VSS}
T {FB switch carries no DC current} 1820 2050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2160 0 0 {name=M8
L=0.5
W=50
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 2130 2 0 {name=l124 lab=BOT_LOW}
C {lab_pin.sym} 2280 2160 0 0 {name=l125 lab=RANGE_N}
C {lab_pin.sym} 2320 2190 2 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2320 2160 2 0 {name=l127 lab=VSS}
T {ground switch, about 40 Ohm, 0.02% of Rb} 2240 2050 0 0 0.25 0.25 {}
