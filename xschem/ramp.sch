v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=AVIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 120 0 0 {name=p3 lab=RAMP}
C {opin.sym} -200 160 0 0 {name=p4 lab=RST}
C {ipin.sym} -200 200 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=8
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
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=TAIL}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=AVIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=AVIN}
T {quarter copy for the amplifier tail} 560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l8 lab=BASE}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 1060 -30 2 0 {name=l10 lab=AVIN}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=AVIN}
T {quarter copy for the valley reference} 980 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 0 0 0 {name=R1
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -30 2 0 {name=l12 lab=AVIN}
C {lab_pin.sym} 1460 30 2 0 {name=l13 lab=DIV1}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=VSS}
T {AVIN/5 divider, 2 MOhm} 1400 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1880 0 0 0 {name=R2
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1880 -30 2 0 {name=l15 lab=DIV1}
C {lab_pin.sym} 1880 30 2 0 {name=l16 lab=DIV2}
C {lab_pin.sym} 1860 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R3
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -30 2 0 {name=l18 lab=DIV2}
C {lab_pin.sym} 2300 30 2 0 {name=l19 lab=DIV3}
C {lab_pin.sym} 2280 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R4
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 330 2 0 {name=l21 lab=DIV3}
C {lab_pin.sym} 200 390 2 0 {name=l22 lab=DIV}
C {lab_pin.sym} 180 360 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R5
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 330 2 0 {name=l24 lab=DIV}
C {lab_pin.sym} 620 390 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 360 0 0 {name=M4
L=2
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 390 2 0 {name=l27 lab=AMPD}
C {lab_pin.sym} 1020 360 0 0 {name=l28 lab=DIV}
C {lab_pin.sym} 1060 330 2 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 1060 360 2 0 {name=l30 lab=AVIN}
T {PMOS pair for inputs of 0.5 to 0.85 V, large area for matching} 980 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 360 0 0 {name=M5
L=2
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 390 2 0 {name=l31 lab=AMPO}
C {lab_pin.sym} 1440 360 0 0 {name=l32 lab=SET}
C {lab_pin.sym} 1480 330 2 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 1480 360 2 0 {name=l34 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 360 0 0 {name=M6
L=4
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 330 2 0 {name=l35 lab=AMPD}
C {lab_pin.sym} 1860 360 0 0 {name=l36 lab=AMPD}
C {lab_pin.sym} 1900 390 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1900 360 2 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 360 0 0 {name=M7
L=4
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 330 2 0 {name=l39 lab=AMPO}
C {lab_pin.sym} 2280 360 0 0 {name=l40 lab=AMPD}
C {lab_pin.sym} 2320 390 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2320 360 2 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 690 2 0 {name=l43 lab=AMPO}
C {lab_pin.sym} 200 750 2 0 {name=l44 lab=VSS}
T {compensation} 140 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 720 0 0 {name=M8
L=1
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 690 2 0 {name=l45 lab=MIR}
C {lab_pin.sym} 600 720 0 0 {name=l46 lab=AMPO}
C {lab_pin.sym} 640 750 2 0 {name=l47 lab=SET}
C {lab_pin.sym} 640 720 2 0 {name=l48 lab=VSS}
T {XM8 forces DIV across XR6} 560 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 720 0 0 {name=R6
W=0.35
L=286
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 690 2 0 {name=l49 lab=SET}
C {lab_pin.sym} 1040 750 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 720 0 0 {name=l51 lab=VSS}
T {XR6 with XC2 gives AVIN/5 per period, centred between the RC corners} 980 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 720 0 0 {name=M9
L=8
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 750 2 0 {name=l52 lab=MIR}
C {lab_pin.sym} 1440 720 0 0 {name=l53 lab=MIR}
C {lab_pin.sym} 1480 690 2 0 {name=l54 lab=AVIN}
C {lab_pin.sym} 1480 720 2 0 {name=l55 lab=AVIN}
T {large area for 1% matching, long for a flat slope up to the peak} 1400 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 720 0 0 {name=M10
L=8
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 750 2 0 {name=l56 lab=RAMP}
C {lab_pin.sym} 1860 720 0 0 {name=l57 lab=MIR}
C {lab_pin.sym} 1900 690 2 0 {name=l58 lab=AVIN}
C {lab_pin.sym} 1900 720 2 0 {name=l59 lab=AVIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 720 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 690 2 0 {name=l60 lab=RAMP}
C {lab_pin.sym} 2300 750 2 0 {name=l61 lab=VAL}
T {XC2 returns to VAL, so the reset current stays local and VAL carries only the steady ramp current} 2240 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1080 0 0 {name=M26
L=1
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1110 2 0 {name=l62 lab=BASE}
C {lab_pin.sym} 180 1080 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 1050 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 220 1080 2 0 {name=l65 lab=BASE}
T {valley near 0.3 V, the PMOS source-gate voltage less the NMOS gate-source voltage} 140 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1080 0 0 {name=M27
L=0.7
W=24
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1050 2 0 {name=l66 lab=AVIN}
C {lab_pin.sym} 600 1080 0 0 {name=l67 lab=BASE}
C {lab_pin.sym} 640 1110 2 0 {name=l68 lab=VAL}
C {lab_pin.sym} 640 1080 2 0 {name=l69 lab=VSS}
T {weak inversion keeps the valley within 20 mV for a 30% change in IB} 560 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1080 0 0 {name=R7
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1050 2 0 {name=l70 lab=VAL}
C {lab_pin.sym} 1040 1110 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 1080 0 0 {name=l72 lab=VSS}
T {XR7 draws more than the largest ramp current, so XM27 never turns off} 980 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1080 0 0 {name=M11
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 1050 2 0 {name=l73 lab=RAMP}
C {lab_pin.sym} 1440 1080 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 1480 1110 2 0 {name=l75 lab=VAL}
C {lab_pin.sym} 1480 1080 2 0 {name=l76 lab=VSS}
T {reset switch} 1400 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1080 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 1050 2 0 {name=l77 lab=CLKB}
C {lab_pin.sym} 1860 1080 0 0 {name=l78 lab=CLK}
C {lab_pin.sym} 1900 1110 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1900 1080 2 0 {name=l80 lab=VSS}
T {clock buffer} 1820 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1080 0 0 {name=M13
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1110 2 0 {name=l81 lab=CLKB}
C {lab_pin.sym} 2280 1080 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 2320 1050 2 0 {name=l83 lab=AVIN}
C {lab_pin.sym} 2320 1080 2 0 {name=l84 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1440 0 0 {name=M14
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1410 2 0 {name=l85 lab=CK}
C {lab_pin.sym} 180 1440 0 0 {name=l86 lab=CLKB}
C {lab_pin.sym} 220 1470 2 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1440 2 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1440 0 0 {name=M15
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1470 2 0 {name=l89 lab=CK}
C {lab_pin.sym} 600 1440 0 0 {name=l90 lab=CLKB}
C {lab_pin.sym} 640 1410 2 0 {name=l91 lab=AVIN}
C {lab_pin.sym} 640 1440 2 0 {name=l92 lab=AVIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1440 0 0 {name=M16
L=0.5
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 1470 2 0 {name=l93 lab=CHG}
C {lab_pin.sym} 1020 1440 0 0 {name=l94 lab=CLKB}
C {lab_pin.sym} 1060 1410 2 0 {name=l95 lab=AVIN}
C {lab_pin.sym} 1060 1440 2 0 {name=l96 lab=AVIN}
T {RC delay with a fast discharge, so a 90% duty clock still gives a full pulse} 980 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1440 0 0 {name=R8
W=0.35
L=180
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1410 2 0 {name=l97 lab=CHG}
C {lab_pin.sym} 1460 1470 2 0 {name=l98 lab=DLY}
C {lab_pin.sym} 1440 1440 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1440 0 0 {name=M17
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 1410 2 0 {name=l100 lab=DLY}
C {lab_pin.sym} 1860 1440 0 0 {name=l101 lab=CLKB}
C {lab_pin.sym} 1900 1470 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1900 1440 2 0 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1440 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1410 2 0 {name=l104 lab=DLY}
C {lab_pin.sym} 2300 1470 2 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=M18
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1770 2 0 {name=l106 lab=DLYB}
C {lab_pin.sym} 180 1800 0 0 {name=l107 lab=DLY}
C {lab_pin.sym} 220 1830 2 0 {name=l108 lab=VSS}
C {lab_pin.sym} 220 1800 2 0 {name=l109 lab=VSS}
T {long channel limits crowbar current on the slow edge} 140 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1800 0 0 {name=M19
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 1830 2 0 {name=l110 lab=DLYB}
C {lab_pin.sym} 600 1800 0 0 {name=l111 lab=DLY}
C {lab_pin.sym} 640 1770 2 0 {name=l112 lab=AVIN}
C {lab_pin.sym} 640 1800 2 0 {name=l113 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1800 0 0 {name=M20
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 1770 2 0 {name=l114 lab=PULSEB}
C {lab_pin.sym} 1020 1800 0 0 {name=l115 lab=CK}
C {lab_pin.sym} 1060 1830 2 0 {name=l116 lab=STACK}
C {lab_pin.sym} 1060 1800 2 0 {name=l117 lab=VSS}
T {pulse gate} 980 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1800 0 0 {name=M21
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 1770 2 0 {name=l118 lab=STACK}
C {lab_pin.sym} 1440 1800 0 0 {name=l119 lab=DLYB}
C {lab_pin.sym} 1480 1830 2 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1480 1800 2 0 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 1800 0 0 {name=M22
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1900 1830 2 0 {name=l122 lab=PULSEB}
C {lab_pin.sym} 1860 1800 0 0 {name=l123 lab=CK}
C {lab_pin.sym} 1900 1770 2 0 {name=l124 lab=AVIN}
C {lab_pin.sym} 1900 1800 2 0 {name=l125 lab=AVIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1800 0 0 {name=M23
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1830 2 0 {name=l126 lab=PULSEB}
C {lab_pin.sym} 2280 1800 0 0 {name=l127 lab=DLYB}
C {lab_pin.sym} 2320 1770 2 0 {name=l128 lab=AVIN}
C {lab_pin.sym} 2320 1800 2 0 {name=l129 lab=AVIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2160 0 0 {name=M24
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 2130 2 0 {name=l130 lab=RST}
C {lab_pin.sym} 180 2160 0 0 {name=l131 lab=PULSEB}
C {lab_pin.sym} 220 2190 2 0 {name=l132 lab=VSS}
C {lab_pin.sym} 220 2160 2 0 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 2160 0 0 {name=M25
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 2190 2 0 {name=l134 lab=RST}
C {lab_pin.sym} 600 2160 0 0 {name=l135 lab=PULSEB}
C {lab_pin.sym} 640 2130 2 0 {name=l136 lab=AVIN}
C {lab_pin.sym} 640 2160 2 0 {name=l137 lab=AVIN}
