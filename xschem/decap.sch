v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply decoupling} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1
model=cap_mim_m3_1
W=30
L=30
MF=165
spiceprefix=X}
C {lab_pin.sym} 200 -30 2 0 {name=l0 lab=VIN}
C {lab_pin.sym} 200 30 2 0 {name=l1 lab=MID}
T {300 pF, with the 2 nH of bond wire a 200 MHz loop} 140 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R1
W=5.73
L=1.5
model=res_high_po
spiceprefix=X
mult=64}
C {lab_pin.sym} 620 -30 2 0 {name=l2 lab=MID}
C {lab_pin.sym} 620 30 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l4 lab=VSS}
T {2.5 ohm damping, loop Q near 1} 560 -110 0 0 0.25 0.25 {}
