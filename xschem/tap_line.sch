v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapped delay line} -40 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=IN}
C {ipin.sym} -200 120 0 0 {name=p3 lab=PB}
C {ipin.sym} -200 160 0 0 {name=p4 lab=NB}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUT0}
C {opin.sym} -200 240 0 0 {name=p6 lab=OUT1}
C {opin.sym} -200 280 0 0 {name=p7 lab=OUT2}
C {opin.sym} -200 320 0 0 {name=p8 lab=OUT3}
C {opin.sym} -200 360 0 0 {name=p9 lab=OUT4}
C {opin.sym} -200 400 0 0 {name=p10 lab=TAP0}
C {opin.sym} -200 440 0 0 {name=p11 lab=TAP1}
C {opin.sym} -200 480 0 0 {name=p12 lab=TAP2}
C {opin.sym} -200 520 0 0 {name=p13 lab=TAP3}
C {opin.sym} -200 560 0 0 {name=p14 lab=TAP4}
C {delay_cell.sym} 330 0 0 0 {name=XD0}
C {lab_pin.sym} 470 0 2 0 {name=l0 lab=VIN}
C {lab_pin.sym} 470 20 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 190 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 470 40 2 0 {name=l3 lab=OUT0}
C {lab_pin.sym} 190 20 0 0 {name=l4 lab=PB}
C {lab_pin.sym} 190 40 0 0 {name=l5 lab=NB}
T {tap k is k+1 cells after IN} 130 -110 0 0 0.25 0.25 {}
C {delay_cell.sym} 850 0 0 0 {name=XD1}
C {lab_pin.sym} 990 0 2 0 {name=l6 lab=VIN}
C {lab_pin.sym} 990 20 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 710 0 0 0 {name=l8 lab=OUT0}
C {lab_pin.sym} 990 40 2 0 {name=l9 lab=OUT1}
C {lab_pin.sym} 710 20 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 710 40 0 0 {name=l11 lab=NB}
C {delay_cell.sym} 1370 0 0 0 {name=XD2}
C {lab_pin.sym} 1510 0 2 0 {name=l12 lab=VIN}
C {lab_pin.sym} 1510 20 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l14 lab=OUT1}
C {lab_pin.sym} 1510 40 2 0 {name=l15 lab=OUT2}
C {lab_pin.sym} 1230 20 0 0 {name=l16 lab=PB}
C {lab_pin.sym} 1230 40 0 0 {name=l17 lab=NB}
C {delay_cell.sym} 1890 0 0 0 {name=XD3}
C {lab_pin.sym} 2030 0 2 0 {name=l18 lab=VIN}
C {lab_pin.sym} 2030 20 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1750 0 0 0 {name=l20 lab=OUT2}
C {lab_pin.sym} 2030 40 2 0 {name=l21 lab=OUT3}
C {lab_pin.sym} 1750 20 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1750 40 0 0 {name=l23 lab=NB}
C {delay_cell.sym} 2410 0 0 0 {name=XD4}
C {lab_pin.sym} 2550 0 2 0 {name=l24 lab=VIN}
C {lab_pin.sym} 2550 20 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2270 0 0 0 {name=l26 lab=OUT3}
C {lab_pin.sym} 2550 40 2 0 {name=l27 lab=OUT4}
C {lab_pin.sym} 2270 20 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 2270 40 0 0 {name=l29 lab=NB}
T {tap buffers} 140 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M10a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l30 lab=OUT0B}
C {lab_pin.sym} 180 300 0 0 {name=l31 lab=OUT0}
C {lab_pin.sym} 220 330 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 220 300 2 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 300 0 0 {name=M10b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 480 330 2 0 {name=l34 lab=OUT0B}
C {lab_pin.sym} 440 300 0 0 {name=l35 lab=OUT0}
C {lab_pin.sym} 480 270 2 0 {name=l36 lab=VIN}
C {lab_pin.sym} 480 300 2 0 {name=l37 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 540 0 0 {name=M20a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 510 2 0 {name=l38 lab=TAP0}
C {lab_pin.sym} 180 540 0 0 {name=l39 lab=OUT0B}
C {lab_pin.sym} 220 570 2 0 {name=l40 lab=VSS}
C {lab_pin.sym} 220 540 2 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 540 0 0 {name=M20b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 480 570 2 0 {name=l42 lab=TAP0}
C {lab_pin.sym} 440 540 0 0 {name=l43 lab=OUT0B}
C {lab_pin.sym} 480 510 2 0 {name=l44 lab=VIN}
C {lab_pin.sym} 480 540 2 0 {name=l45 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 300 0 0 {name=M11a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 740 270 2 0 {name=l46 lab=OUT1B}
C {lab_pin.sym} 700 300 0 0 {name=l47 lab=OUT1}
C {lab_pin.sym} 740 330 2 0 {name=l48 lab=VSS}
C {lab_pin.sym} 740 300 2 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 300 0 0 {name=M11b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1000 330 2 0 {name=l50 lab=OUT1B}
C {lab_pin.sym} 960 300 0 0 {name=l51 lab=OUT1}
C {lab_pin.sym} 1000 270 2 0 {name=l52 lab=VIN}
C {lab_pin.sym} 1000 300 2 0 {name=l53 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 540 0 0 {name=M21a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 740 510 2 0 {name=l54 lab=TAP1}
C {lab_pin.sym} 700 540 0 0 {name=l55 lab=OUT1B}
C {lab_pin.sym} 740 570 2 0 {name=l56 lab=VSS}
C {lab_pin.sym} 740 540 2 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 540 0 0 {name=M21b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1000 570 2 0 {name=l58 lab=TAP1}
C {lab_pin.sym} 960 540 0 0 {name=l59 lab=OUT1B}
C {lab_pin.sym} 1000 510 2 0 {name=l60 lab=VIN}
C {lab_pin.sym} 1000 540 2 0 {name=l61 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 300 0 0 {name=M12a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1260 270 2 0 {name=l62 lab=OUT2B}
C {lab_pin.sym} 1220 300 0 0 {name=l63 lab=OUT2}
C {lab_pin.sym} 1260 330 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1260 300 2 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 300 0 0 {name=M12b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1520 330 2 0 {name=l66 lab=OUT2B}
C {lab_pin.sym} 1480 300 0 0 {name=l67 lab=OUT2}
C {lab_pin.sym} 1520 270 2 0 {name=l68 lab=VIN}
C {lab_pin.sym} 1520 300 2 0 {name=l69 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 540 0 0 {name=M22a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1260 510 2 0 {name=l70 lab=TAP2}
C {lab_pin.sym} 1220 540 0 0 {name=l71 lab=OUT2B}
C {lab_pin.sym} 1260 570 2 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1260 540 2 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 540 0 0 {name=M22b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l74 lab=TAP2}
C {lab_pin.sym} 1480 540 0 0 {name=l75 lab=OUT2B}
C {lab_pin.sym} 1520 510 2 0 {name=l76 lab=VIN}
C {lab_pin.sym} 1520 540 2 0 {name=l77 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 300 0 0 {name=M13a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1780 270 2 0 {name=l78 lab=OUT3B}
C {lab_pin.sym} 1740 300 0 0 {name=l79 lab=OUT3}
C {lab_pin.sym} 1780 330 2 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1780 300 2 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 300 0 0 {name=M13b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2040 330 2 0 {name=l82 lab=OUT3B}
C {lab_pin.sym} 2000 300 0 0 {name=l83 lab=OUT3}
C {lab_pin.sym} 2040 270 2 0 {name=l84 lab=VIN}
C {lab_pin.sym} 2040 300 2 0 {name=l85 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 540 0 0 {name=M23a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1780 510 2 0 {name=l86 lab=TAP3}
C {lab_pin.sym} 1740 540 0 0 {name=l87 lab=OUT3B}
C {lab_pin.sym} 1780 570 2 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1780 540 2 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 540 0 0 {name=M23b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2040 570 2 0 {name=l90 lab=TAP3}
C {lab_pin.sym} 2000 540 0 0 {name=l91 lab=OUT3B}
C {lab_pin.sym} 2040 510 2 0 {name=l92 lab=VIN}
C {lab_pin.sym} 2040 540 2 0 {name=l93 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 300 0 0 {name=M14a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2300 270 2 0 {name=l94 lab=OUT4B}
C {lab_pin.sym} 2260 300 0 0 {name=l95 lab=OUT4}
C {lab_pin.sym} 2300 330 2 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2300 300 2 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 300 0 0 {name=M14b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2560 330 2 0 {name=l98 lab=OUT4B}
C {lab_pin.sym} 2520 300 0 0 {name=l99 lab=OUT4}
C {lab_pin.sym} 2560 270 2 0 {name=l100 lab=VIN}
C {lab_pin.sym} 2560 300 2 0 {name=l101 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 540 0 0 {name=M24a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2300 510 2 0 {name=l102 lab=TAP4}
C {lab_pin.sym} 2260 540 0 0 {name=l103 lab=OUT4B}
C {lab_pin.sym} 2300 570 2 0 {name=l104 lab=VSS}
C {lab_pin.sym} 2300 540 2 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 540 0 0 {name=M24b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2560 570 2 0 {name=l106 lab=TAP4}
C {lab_pin.sym} 2520 540 0 0 {name=l107 lab=OUT4B}
C {lab_pin.sym} 2560 510 2 0 {name=l108 lab=VIN}
C {lab_pin.sym} 2560 540 2 0 {name=l109 lab=VIN}
T {dummy sixth cell and its tap buffer: the fifth cell drives the same load as the others, as drawn; OUT5 and TAP5 go nowhere} 2830 -110 0 0 0.25 0.25 {}
C {delay_cell.sym} 2930 0 0 0 {name=XD5}
C {lab_pin.sym} 3070 0 2 0 {name=l200 lab=VIN}
C {lab_pin.sym} 3070 20 2 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2790 0 0 0 {name=l202 lab=OUT4}
C {lab_pin.sym} 3070 40 2 0 {name=l203 lab=OUT5}
C {lab_pin.sym} 2790 20 0 0 {name=l204 lab=PB}
C {lab_pin.sym} 2790 40 0 0 {name=l205 lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 300 0 0 {name=M15a
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2820 270 2 0 {name=l206 lab=OUT5B}
C {lab_pin.sym} 2780 300 0 0 {name=l207 lab=OUT5}
C {lab_pin.sym} 2820 330 2 0 {name=l208 lab=VSS}
C {lab_pin.sym} 2820 300 2 0 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3060 300 0 0 {name=M15b
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 3080 330 2 0 {name=l212 lab=OUT5B}
C {lab_pin.sym} 3040 300 0 0 {name=l213 lab=OUT5}
C {lab_pin.sym} 3080 270 2 0 {name=l214 lab=VIN}
C {lab_pin.sym} 3080 300 2 0 {name=l215 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 540 0 0 {name=M25a
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2820 510 2 0 {name=l218 lab=TAP5}
C {lab_pin.sym} 2780 540 0 0 {name=l219 lab=OUT5B}
C {lab_pin.sym} 2820 570 2 0 {name=l220 lab=VSS}
C {lab_pin.sym} 2820 540 2 0 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3060 540 0 0 {name=M25b
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 3080 570 2 0 {name=l224 lab=TAP5}
C {lab_pin.sym} 3040 540 0 0 {name=l225 lab=OUT5B}
C {lab_pin.sym} 3080 510 2 0 {name=l226 lab=VIN}
C {lab_pin.sym} 3080 540 2 0 {name=l227 lab=VIN}
