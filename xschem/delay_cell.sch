v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay cell} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IN}
C {opin.sym} -200 120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 160 0 0 {name=p4 lab=PB}
C {ipin.sym} -200 200 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=2
W=8.5
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l0 lab=N1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 220 -30 2 0 {name=l2 lab=VIN}
C {lab_pin.sym} 220 0 2 0 {name=l3 lab=VIN}
T {starving source, 4.25 times the bias diode, about 42 uA at tt} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 640 30 2 0 {name=l4 lab=X}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 640 -30 2 0 {name=l6 lab=N1}
C {lab_pin.sym} 640 0 2 0 {name=l7 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l8 lab=X}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 1060 30 2 0 {name=l10 lab=N2}
C {lab_pin.sym} 1060 0 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=M4
L=2
W=4.35
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1480 -30 2 0 {name=l12 lab=N2}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1480 30 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1480 0 2 0 {name=l15 lab=VSS}
T {starving sink, 4.35 times its diode (about 43 uA at tt), set against the source so that rising and falling taps both step 1.0 ns at tt} 1400 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=C1
model=cap_mim_m3_1
W=1.8
L=1.8
MF=1
spiceprefix=X}
C {lab_pin.sym} 1880 -30 2 0 {name=l16 lab=X}
C {lab_pin.sym} 1880 30 2 0 {name=l17 lab=VSS}
T {timing capacitor, sized with the restoring inverter's gate for 1.0 ns at tt} 1820 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M5
L=0.5
W=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l18 lab=OUT}
C {lab_pin.sym} 2280 0 0 0 {name=l19 lab=X}
C {lab_pin.sym} 2320 30 2 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l21 lab=VSS}
T {restoring inverter, three times the minimum so that its fast edge turns the next cell's switch on in time at 2.7 V and the tap and interlock loads move a step by under 5 %} 2240 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M6
L=0.5
W=6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 330 2 0 {name=l22 lab=OUT}
C {lab_pin.sym} 180 300 0 0 {name=l23 lab=X}
C {lab_pin.sym} 220 270 2 0 {name=l24 lab=VIN}
C {lab_pin.sym} 220 300 2 0 {name=l25 lab=VIN}
