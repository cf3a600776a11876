v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch and interlock} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=CMP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 160 0 0 {name=p4 lab=HS4_OFF}
C {ipin.sym} -200 200 0 0 {name=p5 lab=LS4_ONS}
C {ipin.sym} -200 240 0 0 {name=p6 lab=LS4_OFF}
C {ipin.sym} -200 280 0 0 {name=p7 lab=H0}
C {ipin.sym} -200 320 0 0 {name=p8 lab=H1}
C {ipin.sym} -200 360 0 0 {name=p9 lab=H2}
C {ipin.sym} -200 400 0 0 {name=p10 lab=H3}
C {ipin.sym} -200 440 0 0 {name=p11 lab=H4}
C {ipin.sym} -200 480 0 0 {name=p12 lab=L0}
C {ipin.sym} -200 520 0 0 {name=p13 lab=L1}
C {ipin.sym} -200 560 0 0 {name=p14 lab=L2}
C {ipin.sym} -200 600 0 0 {name=p15 lab=L3}
C {ipin.sym} -200 640 0 0 {name=p16 lab=L4}
C {opin.sym} -200 680 0 0 {name=p17 lab=HS_ON}
C {opin.sym} -200 720 0 0 {name=p18 lab=LS_ONB}
C {opin.sym} -200 760 0 0 {name=p19 lab=QB}
C {opin.sym} -200 800 0 0 {name=p20 lab=REQB}
C {opin.sym} -200 840 0 0 {name=p21 lab=HS_ONB}
C {opin.sym} -200 880 0 0 {name=p22 lab=LS_ON}
C {opin.sym} -200 920 0 0 {name=p23 lab=HS_OKB}
C {opin.sym} -200 960 0 0 {name=p24 lab=LS_OKB}
T {PWM latch, reset dominant: CMP wins over RST} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l0 lab=Q}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CMP}
C {lab_pin.sym} 220 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M1n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l4 lab=Q}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 520 30 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M1p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l8 lab=Q_s0}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=CMP}
C {lab_pin.sym} 820 -30 2 0 {name=l10 lab=VIN}
C {lab_pin.sym} 820 0 2 0 {name=l11 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=M1p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 30 2 0 {name=l12 lab=Q}
C {lab_pin.sym} 1080 0 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 1120 -30 2 0 {name=l14 lab=Q_s0}
C {lab_pin.sym} 1120 0 2 0 {name=l15 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M2n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l16 lab=QB}
C {lab_pin.sym} 1380 0 0 0 {name=l17 lab=RST}
C {lab_pin.sym} 1420 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1420 0 2 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=M2n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 -30 2 0 {name=l20 lab=QB}
C {lab_pin.sym} 1680 0 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 1720 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1720 0 2 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M2p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 30 2 0 {name=l24 lab=QB_s0}
C {lab_pin.sym} 1980 0 0 0 {name=l25 lab=RST}
C {lab_pin.sym} 2020 -30 2 0 {name=l26 lab=VIN}
C {lab_pin.sym} 2020 0 2 0 {name=l27 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=M2p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 30 2 0 {name=l28 lab=QB}
C {lab_pin.sym} 2280 0 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 2320 -30 2 0 {name=l30 lab=QB_s0}
C {lab_pin.sym} 2320 0 2 0 {name=l31 lab=VIN}
T {high side requested after the reset pulse} 140 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 240 0 0 {name=M3a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 210 2 0 {name=l32 lab=RSTB}
C {lab_pin.sym} 180 240 0 0 {name=l33 lab=RST}
C {lab_pin.sym} 220 270 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 240 2 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 240 0 0 {name=M3b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 270 2 0 {name=l36 lab=RSTB}
C {lab_pin.sym} 480 240 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 520 210 2 0 {name=l38 lab=VIN}
C {lab_pin.sym} 520 240 2 0 {name=l39 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=M4p0
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 270 2 0 {name=l40 lab=REQB}
C {lab_pin.sym} 780 240 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 820 210 2 0 {name=l42 lab=VIN}
C {lab_pin.sym} 820 240 2 0 {name=l43 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 240 0 0 {name=M4p1
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l44 lab=REQB}
C {lab_pin.sym} 1080 240 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 1120 210 2 0 {name=l46 lab=VIN}
C {lab_pin.sym} 1120 240 2 0 {name=l47 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 240 0 0 {name=M4n0
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 210 2 0 {name=l48 lab=REQB_s0}
C {lab_pin.sym} 1380 240 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1420 270 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1420 240 2 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 240 0 0 {name=M4n1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 210 2 0 {name=l52 lab=REQB}
C {lab_pin.sym} 1680 240 0 0 {name=l53 lab=RSTB}
C {lab_pin.sym} 1720 270 2 0 {name=l54 lab=REQB_s0}
C {lab_pin.sym} 1720 240 2 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 240 0 0 {name=M5a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 210 2 0 {name=l56 lab=REQ}
C {lab_pin.sym} 1980 240 0 0 {name=l57 lab=REQB}
C {lab_pin.sym} 2020 270 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2020 240 2 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 240 0 0 {name=M5b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 270 2 0 {name=l60 lab=REQ}
C {lab_pin.sym} 2280 240 0 0 {name=l61 lab=REQB}
C {lab_pin.sym} 2320 210 2 0 {name=l62 lab=VIN}
C {lab_pin.sym} 2320 240 2 0 {name=l63 lab=VIN}
T {high-side command: set once the low side is off, held until HS4 is on} 140 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=M6n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 450 2 0 {name=l64 lab=HS_SET}
C {lab_pin.sym} 180 480 0 0 {name=l65 lab=REQB}
C {lab_pin.sym} 220 510 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 220 480 2 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 480 0 0 {name=M6n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 450 2 0 {name=l68 lab=HS_SET}
C {lab_pin.sym} 480 480 0 0 {name=l69 lab=LS_OKB}
C {lab_pin.sym} 520 510 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 520 480 2 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=M6p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 510 2 0 {name=l72 lab=HS_SET_s0}
C {lab_pin.sym} 780 480 0 0 {name=l73 lab=REQB}
C {lab_pin.sym} 820 450 2 0 {name=l74 lab=VIN}
C {lab_pin.sym} 820 480 2 0 {name=l75 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 480 0 0 {name=M6p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 510 2 0 {name=l76 lab=HS_SET}
C {lab_pin.sym} 1080 480 0 0 {name=l77 lab=LS_OKB}
C {lab_pin.sym} 1120 450 2 0 {name=l78 lab=HS_SET_s0}
C {lab_pin.sym} 1120 480 2 0 {name=l79 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 480 0 0 {name=M7n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 450 2 0 {name=l80 lab=HS_CLR}
C {lab_pin.sym} 1380 480 0 0 {name=l81 lab=REQ}
C {lab_pin.sym} 1420 510 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 480 2 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 480 0 0 {name=M7n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 450 2 0 {name=l84 lab=HS_CLR}
C {lab_pin.sym} 1680 480 0 0 {name=l85 lab=HS4_OFF}
C {lab_pin.sym} 1720 510 2 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1720 480 2 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 480 0 0 {name=M7p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 510 2 0 {name=l88 lab=HS_CLR_s0}
C {lab_pin.sym} 1980 480 0 0 {name=l89 lab=REQ}
C {lab_pin.sym} 2020 450 2 0 {name=l90 lab=VIN}
C {lab_pin.sym} 2020 480 2 0 {name=l91 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 480 0 0 {name=M7p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 510 2 0 {name=l92 lab=HS_CLR}
C {lab_pin.sym} 2280 480 0 0 {name=l93 lab=HS4_OFF}
C {lab_pin.sym} 2320 450 2 0 {name=l94 lab=HS_CLR_s0}
C {lab_pin.sym} 2320 480 2 0 {name=l95 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 720 0 0 {name=M8n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 690 2 0 {name=l96 lab=HS_ON}
C {lab_pin.sym} 180 720 0 0 {name=l97 lab=HS_CLR}
C {lab_pin.sym} 220 750 2 0 {name=l98 lab=VSS}
C {lab_pin.sym} 220 720 2 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 720 0 0 {name=M8n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 690 2 0 {name=l100 lab=HS_ON}
C {lab_pin.sym} 480 720 0 0 {name=l101 lab=HS_ONB}
C {lab_pin.sym} 520 750 2 0 {name=l102 lab=VSS}
C {lab_pin.sym} 520 720 2 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 720 0 0 {name=M8p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 750 2 0 {name=l104 lab=HS_ON_s0}
C {lab_pin.sym} 780 720 0 0 {name=l105 lab=HS_CLR}
C {lab_pin.sym} 820 690 2 0 {name=l106 lab=VIN}
C {lab_pin.sym} 820 720 2 0 {name=l107 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 720 0 0 {name=M8p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 750 2 0 {name=l108 lab=HS_ON}
C {lab_pin.sym} 1080 720 0 0 {name=l109 lab=HS_ONB}
C {lab_pin.sym} 1120 690 2 0 {name=l110 lab=HS_ON_s0}
C {lab_pin.sym} 1120 720 2 0 {name=l111 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 720 0 0 {name=M9n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 690 2 0 {name=l112 lab=HS_ONB}
C {lab_pin.sym} 1380 720 0 0 {name=l113 lab=HS_SET}
C {lab_pin.sym} 1420 750 2 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1420 720 2 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 720 0 0 {name=M9n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 690 2 0 {name=l116 lab=HS_ONB}
C {lab_pin.sym} 1680 720 0 0 {name=l117 lab=HS_ON}
C {lab_pin.sym} 1720 750 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1720 720 2 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 720 0 0 {name=M9p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 750 2 0 {name=l120 lab=HS_ONB_s0}
C {lab_pin.sym} 1980 720 0 0 {name=l121 lab=HS_SET}
C {lab_pin.sym} 2020 690 2 0 {name=l122 lab=VIN}
C {lab_pin.sym} 2020 720 2 0 {name=l123 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 720 0 0 {name=M9p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 750 2 0 {name=l124 lab=HS_ONB}
C {lab_pin.sym} 2280 720 0 0 {name=l125 lab=HS_ON}
C {lab_pin.sym} 2320 690 2 0 {name=l126 lab=HS_ONB_s0}
C {lab_pin.sym} 2320 720 2 0 {name=l127 lab=VIN}
T {low-side command: set once the high side is off, held until LS4 is on} 140 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 960 0 0 {name=M10n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 930 2 0 {name=l128 lab=LS_SET}
C {lab_pin.sym} 180 960 0 0 {name=l129 lab=REQ}
C {lab_pin.sym} 220 990 2 0 {name=l130 lab=VSS}
C {lab_pin.sym} 220 960 2 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 960 0 0 {name=M10n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 930 2 0 {name=l132 lab=LS_SET}
C {lab_pin.sym} 480 960 0 0 {name=l133 lab=HS_OKB}
C {lab_pin.sym} 520 990 2 0 {name=l134 lab=VSS}
C {lab_pin.sym} 520 960 2 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=M10p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 990 2 0 {name=l136 lab=LS_SET_s0}
C {lab_pin.sym} 780 960 0 0 {name=l137 lab=REQ}
C {lab_pin.sym} 820 930 2 0 {name=l138 lab=VIN}
C {lab_pin.sym} 820 960 2 0 {name=l139 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 960 0 0 {name=M10p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 990 2 0 {name=l140 lab=LS_SET}
C {lab_pin.sym} 1080 960 0 0 {name=l141 lab=HS_OKB}
C {lab_pin.sym} 1120 930 2 0 {name=l142 lab=LS_SET_s0}
C {lab_pin.sym} 1120 960 2 0 {name=l143 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 960 0 0 {name=M11n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 930 2 0 {name=l144 lab=LS_CLR}
C {lab_pin.sym} 1380 960 0 0 {name=l145 lab=REQB}
C {lab_pin.sym} 1420 990 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1420 960 2 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 960 0 0 {name=M11n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 930 2 0 {name=l148 lab=LS_CLR}
C {lab_pin.sym} 1680 960 0 0 {name=l149 lab=LS4_OFF}
C {lab_pin.sym} 1720 990 2 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1720 960 2 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 960 0 0 {name=M11p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 990 2 0 {name=l152 lab=LS_CLR_s0}
C {lab_pin.sym} 1980 960 0 0 {name=l153 lab=REQB}
C {lab_pin.sym} 2020 930 2 0 {name=l154 lab=VIN}
C {lab_pin.sym} 2020 960 2 0 {name=l155 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 960 0 0 {name=M11p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 990 2 0 {name=l156 lab=LS_CLR}
C {lab_pin.sym} 2280 960 0 0 {name=l157 lab=LS4_OFF}
C {lab_pin.sym} 2320 930 2 0 {name=l158 lab=LS_CLR_s0}
C {lab_pin.sym} 2320 960 2 0 {name=l159 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M12n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1170 2 0 {name=l160 lab=LS_ON}
C {lab_pin.sym} 180 1200 0 0 {name=l161 lab=LS_CLR}
C {lab_pin.sym} 220 1230 2 0 {name=l162 lab=VSS}
C {lab_pin.sym} 220 1200 2 0 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1200 0 0 {name=M12n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 1170 2 0 {name=l164 lab=LS_ON}
C {lab_pin.sym} 480 1200 0 0 {name=l165 lab=LS_ONB}
C {lab_pin.sym} 520 1230 2 0 {name=l166 lab=VSS}
C {lab_pin.sym} 520 1200 2 0 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M12p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 1230 2 0 {name=l168 lab=LS_ON_s0}
C {lab_pin.sym} 780 1200 0 0 {name=l169 lab=LS_CLR}
C {lab_pin.sym} 820 1170 2 0 {name=l170 lab=VIN}
C {lab_pin.sym} 820 1200 2 0 {name=l171 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1200 0 0 {name=M12p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 1230 2 0 {name=l172 lab=LS_ON}
C {lab_pin.sym} 1080 1200 0 0 {name=l173 lab=LS_ONB}
C {lab_pin.sym} 1120 1170 2 0 {name=l174 lab=LS_ON_s0}
C {lab_pin.sym} 1120 1200 2 0 {name=l175 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M13n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 1170 2 0 {name=l176 lab=LS_ONB}
C {lab_pin.sym} 1380 1200 0 0 {name=l177 lab=LS_SET}
C {lab_pin.sym} 1420 1230 2 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1420 1200 2 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1200 0 0 {name=M13n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 1170 2 0 {name=l180 lab=LS_ONB}
C {lab_pin.sym} 1680 1200 0 0 {name=l181 lab=LS_ON}
C {lab_pin.sym} 1720 1230 2 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1720 1200 2 0 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M13p0
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 1230 2 0 {name=l184 lab=LS_ONB_s0}
C {lab_pin.sym} 1980 1200 0 0 {name=l185 lab=LS_SET}
C {lab_pin.sym} 2020 1170 2 0 {name=l186 lab=VIN}
C {lab_pin.sym} 2020 1200 2 0 {name=l187 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1200 0 0 {name=M13p1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1230 2 0 {name=l188 lab=LS_ONB}
C {lab_pin.sym} 2280 1200 0 0 {name=l189 lab=LS_ON}
C {lab_pin.sym} 2320 1170 2 0 {name=l190 lab=LS_ONB_s0}
C {lab_pin.sym} 2320 1200 2 0 {name=l191 lab=VIN}
T {high side all off: command, line and HS4 gate} 140 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1440 0 0 {name=M19n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1410 2 0 {name=l192 lab=HSA}
C {lab_pin.sym} 180 1440 0 0 {name=l193 lab=HS_ON}
C {lab_pin.sym} 220 1470 2 0 {name=l194 lab=VSS}
C {lab_pin.sym} 220 1440 2 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1440 0 0 {name=M19n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 1410 2 0 {name=l196 lab=HSA}
C {lab_pin.sym} 480 1440 0 0 {name=l197 lab=H0}
C {lab_pin.sym} 520 1470 2 0 {name=l198 lab=VSS}
C {lab_pin.sym} 520 1440 2 0 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1440 0 0 {name=M19n2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 1410 2 0 {name=l200 lab=HSA}
C {lab_pin.sym} 780 1440 0 0 {name=l201 lab=H1}
C {lab_pin.sym} 820 1470 2 0 {name=l202 lab=VSS}
C {lab_pin.sym} 820 1440 2 0 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1440 0 0 {name=M19p0
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 1470 2 0 {name=l204 lab=HSA_s0}
C {lab_pin.sym} 1080 1440 0 0 {name=l205 lab=HS_ON}
C {lab_pin.sym} 1120 1410 2 0 {name=l206 lab=VIN}
C {lab_pin.sym} 1120 1440 2 0 {name=l207 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1440 0 0 {name=M19p1
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 1470 2 0 {name=l208 lab=HSA_s1}
C {lab_pin.sym} 1380 1440 0 0 {name=l209 lab=H0}
C {lab_pin.sym} 1420 1410 2 0 {name=l210 lab=HSA_s0}
C {lab_pin.sym} 1420 1440 2 0 {name=l211 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1440 0 0 {name=M19p2
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 1470 2 0 {name=l212 lab=HSA}
C {lab_pin.sym} 1680 1440 0 0 {name=l213 lab=H1}
C {lab_pin.sym} 1720 1410 2 0 {name=l214 lab=HSA_s1}
C {lab_pin.sym} 1720 1440 2 0 {name=l215 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1680 0 0 {name=M20n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1650 2 0 {name=l216 lab=HSB}
C {lab_pin.sym} 180 1680 0 0 {name=l217 lab=H2}
C {lab_pin.sym} 220 1710 2 0 {name=l218 lab=VSS}
C {lab_pin.sym} 220 1680 2 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1680 0 0 {name=M20n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 1650 2 0 {name=l220 lab=HSB}
C {lab_pin.sym} 480 1680 0 0 {name=l221 lab=H3}
C {lab_pin.sym} 520 1710 2 0 {name=l222 lab=VSS}
C {lab_pin.sym} 520 1680 2 0 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1680 0 0 {name=M20n2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 1650 2 0 {name=l224 lab=HSB}
C {lab_pin.sym} 780 1680 0 0 {name=l225 lab=H4}
C {lab_pin.sym} 820 1710 2 0 {name=l226 lab=VSS}
C {lab_pin.sym} 820 1680 2 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1680 0 0 {name=M20p0
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 1710 2 0 {name=l228 lab=HSB_s0}
C {lab_pin.sym} 1080 1680 0 0 {name=l229 lab=H2}
C {lab_pin.sym} 1120 1650 2 0 {name=l230 lab=VIN}
C {lab_pin.sym} 1120 1680 2 0 {name=l231 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1680 0 0 {name=M20p1
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 1710 2 0 {name=l232 lab=HSB_s1}
C {lab_pin.sym} 1380 1680 0 0 {name=l233 lab=H3}
C {lab_pin.sym} 1420 1650 2 0 {name=l234 lab=HSB_s0}
C {lab_pin.sym} 1420 1680 2 0 {name=l235 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1680 0 0 {name=M20p2
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 1710 2 0 {name=l236 lab=HSB}
C {lab_pin.sym} 1680 1680 0 0 {name=l237 lab=H4}
C {lab_pin.sym} 1720 1650 2 0 {name=l238 lab=HSB_s1}
C {lab_pin.sym} 1720 1680 2 0 {name=l239 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1920 0 0 {name=M21p0
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 1950 2 0 {name=l240 lab=HS_ALLOFFB}
C {lab_pin.sym} 180 1920 0 0 {name=l241 lab=HSA}
C {lab_pin.sym} 220 1890 2 0 {name=l242 lab=VIN}
C {lab_pin.sym} 220 1920 2 0 {name=l243 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1920 0 0 {name=M21p1
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 1950 2 0 {name=l244 lab=HS_ALLOFFB}
C {lab_pin.sym} 480 1920 0 0 {name=l245 lab=HSB}
C {lab_pin.sym} 520 1890 2 0 {name=l246 lab=VIN}
C {lab_pin.sym} 520 1920 2 0 {name=l247 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1920 0 0 {name=M21p2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 1950 2 0 {name=l248 lab=HS_ALLOFFB}
C {lab_pin.sym} 780 1920 0 0 {name=l249 lab=HS4_OFF}
C {lab_pin.sym} 820 1890 2 0 {name=l250 lab=VIN}
C {lab_pin.sym} 820 1920 2 0 {name=l251 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1920 0 0 {name=M21n0
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 1890 2 0 {name=l252 lab=HS_ALLOFFB_s0}
C {lab_pin.sym} 1080 1920 0 0 {name=l253 lab=HSA}
C {lab_pin.sym} 1120 1950 2 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1120 1920 2 0 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1920 0 0 {name=M21n1
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 1890 2 0 {name=l256 lab=HS_ALLOFFB_s1}
C {lab_pin.sym} 1380 1920 0 0 {name=l257 lab=HSB}
C {lab_pin.sym} 1420 1950 2 0 {name=l258 lab=HS_ALLOFFB_s0}
C {lab_pin.sym} 1420 1920 2 0 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1920 0 0 {name=M21n2
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 1890 2 0 {name=l260 lab=HS_ALLOFFB}
C {lab_pin.sym} 1680 1920 0 0 {name=l261 lab=HS4_OFF}
C {lab_pin.sym} 1720 1950 2 0 {name=l262 lab=HS_ALLOFFB_s1}
C {lab_pin.sym} 1720 1920 2 0 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1920 0 0 {name=M22a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 1890 2 0 {name=l264 lab=HS_ALLOFF}
C {lab_pin.sym} 1980 1920 0 0 {name=l265 lab=HS_ALLOFFB}
C {lab_pin.sym} 2020 1950 2 0 {name=l266 lab=VSS}
C {lab_pin.sym} 2020 1920 2 0 {name=l267 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1920 0 0 {name=M22b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1950 2 0 {name=l268 lab=HS_ALLOFF}
C {lab_pin.sym} 2280 1920 0 0 {name=l269 lab=HS_ALLOFFB}
C {lab_pin.sym} 2320 1890 2 0 {name=l270 lab=VIN}
C {lab_pin.sym} 2320 1920 2 0 {name=l271 lab=VIN}
T {low side all off: command, line (active low) and LS4 gate} 140 2050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2160 0 0 {name=M24p0
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 2190 2 0 {name=l272 lab=LSAB}
C {lab_pin.sym} 180 2160 0 0 {name=l273 lab=LS_ONB}
C {lab_pin.sym} 220 2130 2 0 {name=l274 lab=VIN}
C {lab_pin.sym} 220 2160 2 0 {name=l275 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2160 0 0 {name=M24p1
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 2190 2 0 {name=l276 lab=LSAB}
C {lab_pin.sym} 480 2160 0 0 {name=l277 lab=L0}
C {lab_pin.sym} 520 2130 2 0 {name=l278 lab=VIN}
C {lab_pin.sym} 520 2160 2 0 {name=l279 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2160 0 0 {name=M24p2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 2190 2 0 {name=l280 lab=LSAB}
C {lab_pin.sym} 780 2160 0 0 {name=l281 lab=L1}
C {lab_pin.sym} 820 2130 2 0 {name=l282 lab=VIN}
C {lab_pin.sym} 820 2160 2 0 {name=l283 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2160 0 0 {name=M24n0
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 2130 2 0 {name=l284 lab=LSAB_s0}
C {lab_pin.sym} 1080 2160 0 0 {name=l285 lab=LS_ONB}
C {lab_pin.sym} 1120 2190 2 0 {name=l286 lab=VSS}
C {lab_pin.sym} 1120 2160 2 0 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2160 0 0 {name=M24n1
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 2130 2 0 {name=l288 lab=LSAB_s1}
C {lab_pin.sym} 1380 2160 0 0 {name=l289 lab=L0}
C {lab_pin.sym} 1420 2190 2 0 {name=l290 lab=LSAB_s0}
C {lab_pin.sym} 1420 2160 2 0 {name=l291 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2160 0 0 {name=M24n2
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 2130 2 0 {name=l292 lab=LSAB}
C {lab_pin.sym} 1680 2160 0 0 {name=l293 lab=L1}
C {lab_pin.sym} 1720 2190 2 0 {name=l294 lab=LSAB_s1}
C {lab_pin.sym} 1720 2160 2 0 {name=l295 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2400 0 0 {name=M25p0
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 2430 2 0 {name=l296 lab=LSBB}
C {lab_pin.sym} 180 2400 0 0 {name=l297 lab=L2}
C {lab_pin.sym} 220 2370 2 0 {name=l298 lab=VIN}
C {lab_pin.sym} 220 2400 2 0 {name=l299 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2400 0 0 {name=M25p1
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 2430 2 0 {name=l300 lab=LSBB}
C {lab_pin.sym} 480 2400 0 0 {name=l301 lab=L3}
C {lab_pin.sym} 520 2370 2 0 {name=l302 lab=VIN}
C {lab_pin.sym} 520 2400 2 0 {name=l303 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=M25p2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 2430 2 0 {name=l304 lab=LSBB}
C {lab_pin.sym} 780 2400 0 0 {name=l305 lab=L4}
C {lab_pin.sym} 820 2370 2 0 {name=l306 lab=VIN}
C {lab_pin.sym} 820 2400 2 0 {name=l307 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2400 0 0 {name=M25n0
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 2370 2 0 {name=l308 lab=LSBB_s0}
C {lab_pin.sym} 1080 2400 0 0 {name=l309 lab=L2}
C {lab_pin.sym} 1120 2430 2 0 {name=l310 lab=VSS}
C {lab_pin.sym} 1120 2400 2 0 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2400 0 0 {name=M25n1
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 2370 2 0 {name=l312 lab=LSBB_s1}
C {lab_pin.sym} 1380 2400 0 0 {name=l313 lab=L3}
C {lab_pin.sym} 1420 2430 2 0 {name=l314 lab=LSBB_s0}
C {lab_pin.sym} 1420 2400 2 0 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 2400 0 0 {name=M25n2
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 2370 2 0 {name=l316 lab=LSBB}
C {lab_pin.sym} 1680 2400 0 0 {name=l317 lab=L4}
C {lab_pin.sym} 1720 2430 2 0 {name=l318 lab=LSBB_s1}
C {lab_pin.sym} 1720 2400 2 0 {name=l319 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2640 0 0 {name=M26n0
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 2610 2 0 {name=l320 lab=LS_ALLOFF}
C {lab_pin.sym} 180 2640 0 0 {name=l321 lab=LSAB}
C {lab_pin.sym} 220 2670 2 0 {name=l322 lab=VSS}
C {lab_pin.sym} 220 2640 2 0 {name=l323 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2640 0 0 {name=M26n1
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 2610 2 0 {name=l324 lab=LS_ALLOFF}
C {lab_pin.sym} 480 2640 0 0 {name=l325 lab=LSBB}
C {lab_pin.sym} 520 2670 2 0 {name=l326 lab=VSS}
C {lab_pin.sym} 520 2640 2 0 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2640 0 0 {name=M26n2
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 2610 2 0 {name=l328 lab=LS_ALLOFF}
C {lab_pin.sym} 780 2640 0 0 {name=l329 lab=LS4_ONS}
C {lab_pin.sym} 820 2670 2 0 {name=l330 lab=VSS}
C {lab_pin.sym} 820 2640 2 0 {name=l331 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2640 0 0 {name=M26p0
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 2670 2 0 {name=l332 lab=LS_ALLOFF_s0}
C {lab_pin.sym} 1080 2640 0 0 {name=l333 lab=LSAB}
C {lab_pin.sym} 1120 2610 2 0 {name=l334 lab=VIN}
C {lab_pin.sym} 1120 2640 2 0 {name=l335 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2640 0 0 {name=M26p1
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1420 2670 2 0 {name=l336 lab=LS_ALLOFF_s1}
C {lab_pin.sym} 1380 2640 0 0 {name=l337 lab=LSBB}
C {lab_pin.sym} 1420 2610 2 0 {name=l338 lab=LS_ALLOFF_s0}
C {lab_pin.sym} 1420 2640 2 0 {name=l339 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 2640 0 0 {name=M26p2
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1720 2670 2 0 {name=l340 lab=LS_ALLOFF}
C {lab_pin.sym} 1680 2640 0 0 {name=l341 lab=LS4_ONS}
C {lab_pin.sym} 1720 2610 2 0 {name=l342 lab=LS_ALLOFF_s1}
C {lab_pin.sym} 1720 2640 2 0 {name=l343 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2640 0 0 {name=M27b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 2670 2 0 {name=l344 lab=LS_OKB}
C {lab_pin.sym} 1980 2640 0 0 {name=l345 lab=LS_ALLOFF}
C {lab_pin.sym} 2020 2610 2 0 {name=l346 lab=VIN}
C {lab_pin.sym} 2020 2640 2 0 {name=l347 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 2640 0 0 {name=M27a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 2610 2 0 {name=l348 lab=LS_OKB}
C {lab_pin.sym} 2280 2640 0 0 {name=l349 lab=LS_ALLOFF}
C {lab_pin.sym} 2320 2670 2 0 {name=l350 lab=VSS}
C {lab_pin.sym} 2320 2640 2 0 {name=l351 lab=VSS}
T {no delay here, because tap 0's own cell sets the dead time} 1940 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1680 0 0 {name=M23b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2020 1710 2 0 {name=l352 lab=HS_OKB}
C {lab_pin.sym} 1980 1680 0 0 {name=l353 lab=HS_ALLOFF}
C {lab_pin.sym} 2020 1650 2 0 {name=l354 lab=VIN}
C {lab_pin.sym} 2020 1680 2 0 {name=l355 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1680 0 0 {name=M23a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 1650 2 0 {name=l356 lab=HS_OKB}
C {lab_pin.sym} 2280 1680 0 0 {name=l357 lab=HS_ALLOFF}
C {lab_pin.sym} 2320 1710 2 0 {name=l358 lab=VSS}
C {lab_pin.sym} 2320 1680 2 0 {name=l359 lab=VSS}
