v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timing core} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=CMP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=RST}
C {iopin.sym} -200 160 0 0 {name=p4 lab=IB}
C {opin.sym} -200 200 0 0 {name=p5 lab=HS_TAP0}
C {opin.sym} -200 240 0 0 {name=p6 lab=HS_TAP1}
C {opin.sym} -200 280 0 0 {name=p7 lab=HS_TAP2}
C {opin.sym} -200 320 0 0 {name=p8 lab=HS_TAP3}
C {opin.sym} -200 360 0 0 {name=p9 lab=HS_TAP4}
C {opin.sym} -200 400 0 0 {name=p10 lab=LS_TAP0}
C {opin.sym} -200 440 0 0 {name=p11 lab=LS_TAP1}
C {opin.sym} -200 480 0 0 {name=p12 lab=LS_TAP2}
C {opin.sym} -200 520 0 0 {name=p13 lab=LS_TAP3}
C {opin.sym} -200 560 0 0 {name=p14 lab=LS_TAP4}
C {ipin.sym} -200 600 0 0 {name=p15 lab=HS4_GATE}
C {ipin.sym} -200 640 0 0 {name=p16 lab=LS4_GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB1
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l0 lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 220 -30 2 0 {name=l2 lab=VIN}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VIN}
T {delay bias diode, 10 uA pulled by the bias block} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=MB2
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=NB}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=VIN}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MB3
L=2
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=NB}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=CB1
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {lab_pin.sym} 1240 -30 2 0 {name=l300 lab=IB}
C {lab_pin.sym} 1240 30 2 0 {name=l301 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=CB2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l302 lab=NB}
C {lab_pin.sym} 1320 30 2 0 {name=l303 lab=VSS}
T {bias decoupling, about 1.9 pF each, top plate on the bias: the ten switching cells of a line kick IB and NB through their gate-drain and wiring capacitance, and without these the later cells of a line ran about 6 % faster than the first (drawn, tt, -20 C)} 1160 150 0 0 0.25 0.25 {}
C {opin.sym} -200 680 0 0 {name=p17 lab=HS_STEP}
T {COMMON TURN-OFF STEP line: HS_STEP = not HS_ON, one cell before tap 0; drives the five step buffers and about 1 mm of line} 1400 -110 0 0 0.25 0.25 {}
C {step_driver.sym} 1600 0 0 0 {name=XSTEP}
C {lab_pin.sym} 1460 0 0 0 {name=l12 lab=HS_ON}
C {lab_pin.sym} 1740 0 2 0 {name=l13 lab=VIN}
C {lab_pin.sym} 1740 20 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1740 40 2 0 {name=l15 lab=HS_STEP}
T {gate sensors: HS4 counts as off only near VIN, LS4 only near GND} 140 290 0 0 0.25 0.25 {}
C {gate_sensor_high.sym} 400 400 0 0 {name=XSENSE_HS}
C {lab_pin.sym} 260 400 0 0 {name=l16 lab=HS4_GATE}
C {lab_pin.sym} 540 400 2 0 {name=l17 lab=VIN}
C {lab_pin.sym} 540 420 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 540 440 2 0 {name=l19 lab=HS4_OFF}
C {gate_sensor_low.sym} 1000 400 0 0 {name=XSENSE_LS}
C {lab_pin.sym} 860 400 0 0 {name=l20 lab=LS4_GATE}
C {lab_pin.sym} 1140 400 2 0 {name=l21 lab=VIN}
C {lab_pin.sym} 1140 420 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1140 440 2 0 {name=l23 lab=LS4_ONS}
C {lab_pin.sym} 1140 460 2 0 {name=l24 lab=LS4_OFF}
T {high-side line, tap k is k+1 cells after HS_ON} 140 590 0 0 0.25 0.25 {}
C {tap_line.sym} 400 700 0 0 {name=XLINE_HS}
C {lab_pin.sym} 260 700 0 0 {name=l25 lab=HS_ON}
C {lab_pin.sym} 260 720 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 260 740 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 540 700 2 0 {name=l28 lab=VIN}
C {lab_pin.sym} 540 720 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 540 740 2 0 {name=l30 lab=H0}
C {lab_pin.sym} 540 760 2 0 {name=l31 lab=H1}
C {lab_pin.sym} 540 780 2 0 {name=l32 lab=H2}
C {lab_pin.sym} 540 800 2 0 {name=l33 lab=H3}
C {lab_pin.sym} 540 820 2 0 {name=l34 lab=H4}
C {lab_pin.sym} 540 840 2 0 {name=l35 lab=HS_TAP0}
C {lab_pin.sym} 540 860 2 0 {name=l36 lab=HS_TAP1}
C {lab_pin.sym} 540 880 2 0 {name=l37 lab=HS_TAP2}
C {lab_pin.sym} 540 900 2 0 {name=l38 lab=HS_TAP3}
C {lab_pin.sym} 540 920 2 0 {name=l39 lab=HS_TAP4}
T {low-side line carries LS_ONB, high means off} 740 590 0 0 0.25 0.25 {}
C {tap_line.sym} 1000 700 0 0 {name=XLINE_LS}
C {lab_pin.sym} 860 700 0 0 {name=l40 lab=LS_ONB}
C {lab_pin.sym} 860 720 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 860 740 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1140 700 2 0 {name=l43 lab=VIN}
C {lab_pin.sym} 1140 720 2 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1140 740 2 0 {name=l45 lab=L0}
C {lab_pin.sym} 1140 760 2 0 {name=l46 lab=L1}
C {lab_pin.sym} 1140 780 2 0 {name=l47 lab=L2}
C {lab_pin.sym} 1140 800 2 0 {name=l48 lab=L3}
C {lab_pin.sym} 1140 820 2 0 {name=l49 lab=L4}
C {lab_pin.sym} 1140 840 2 0 {name=l50 lab=LS_TAP0}
C {lab_pin.sym} 1140 860 2 0 {name=l51 lab=LS_TAP1}
C {lab_pin.sym} 1140 880 2 0 {name=l52 lab=LS_TAP2}
C {lab_pin.sym} 1140 900 2 0 {name=l53 lab=LS_TAP3}
C {lab_pin.sym} 1140 920 2 0 {name=l54 lab=LS_TAP4}
C {latch_interlock.sym} 1800 700 0 0 {name=XINTERLOCK}
C {lab_pin.sym} 1660 700 0 0 {name=l55 lab=CMP}
C {lab_pin.sym} 1660 720 0 0 {name=l56 lab=RST}
C {lab_pin.sym} 1660 740 0 0 {name=l57 lab=HS4_OFF}
C {lab_pin.sym} 1660 760 0 0 {name=l58 lab=LS4_ONS}
C {lab_pin.sym} 1660 780 0 0 {name=l59 lab=LS4_OFF}
C {lab_pin.sym} 1660 800 0 0 {name=l60 lab=H0}
C {lab_pin.sym} 1660 820 0 0 {name=l61 lab=H1}
C {lab_pin.sym} 1660 840 0 0 {name=l62 lab=H2}
C {lab_pin.sym} 1660 860 0 0 {name=l63 lab=H3}
C {lab_pin.sym} 1660 880 0 0 {name=l64 lab=H4}
C {lab_pin.sym} 1660 900 0 0 {name=l65 lab=L0}
C {lab_pin.sym} 1660 920 0 0 {name=l66 lab=L1}
C {lab_pin.sym} 1660 940 0 0 {name=l67 lab=L2}
C {lab_pin.sym} 1660 960 0 0 {name=l68 lab=L3}
C {lab_pin.sym} 1660 980 0 0 {name=l69 lab=L4}
C {lab_pin.sym} 1940 700 2 0 {name=l70 lab=VIN}
C {lab_pin.sym} 1940 720 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1940 740 2 0 {name=l72 lab=HS_ON}
C {lab_pin.sym} 1940 760 2 0 {name=l73 lab=LS_ONB}
C {lab_pin.sym} 1940 780 2 0 {name=l74 lab=QB}
C {lab_pin.sym} 1940 800 2 0 {name=l75 lab=REQB}
C {lab_pin.sym} 1940 820 2 0 {name=l76 lab=HS_ONB}
C {lab_pin.sym} 1940 840 2 0 {name=l77 lab=LS_ON}
C {lab_pin.sym} 1940 860 2 0 {name=l78 lab=HS_OKB}
C {lab_pin.sym} 1940 880 2 0 {name=l79 lab=LS_OKB}
T {QB, REQB, HS_ONB, LS_ON, HS_OKB and LS_OKB go nowhere else: they are pins so that the} 1540 1060 0 0 0.25 0.25 {}
T {benches' start states (.ic on xtc.qb and the like) still find these nodes on this sheet} 1540 1085 0 0 0.25 0.25 {}
