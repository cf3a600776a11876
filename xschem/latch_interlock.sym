v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 300 120 300 {}
L 4 -120 -20 -120 300 {}
L 4 120 -20 120 300 {}
L 4 120 0 140 0 {}
T {VIN} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {CMP} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {RST} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {HS4_OFF} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {LS4_ONS} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {LS4_OFF} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {H0} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {H1} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {H2} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
T {H3} -115 154 0 0 0.2 0.2 {}
L 4 -140 180 -120 180 {}
T {H4} -115 174 0 0 0.2 0.2 {}
L 4 -140 200 -120 200 {}
T {L0} -115 194 0 0 0.2 0.2 {}
L 4 -140 220 -120 220 {}
T {L1} -115 214 0 0 0.2 0.2 {}
L 4 -140 240 -120 240 {}
T {L2} -115 234 0 0 0.2 0.2 {}
L 4 -140 260 -120 260 {}
T {L3} -115 254 0 0 0.2 0.2 {}
L 4 -140 280 -120 280 {}
T {L4} -115 274 0 0 0.2 0.2 {}
L 4 120 40 140 40 {}
T {HS_ON} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
T {LS_ONB} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {QB} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {REQB} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
T {HS_ONB} 115 114 0 1 0.2 0.2 {}
L 4 120 140 140 140 {}
T {LS_ON} 115 134 0 1 0.2 0.2 {}
L 4 120 160 140 160 {}
T {HS_OKB} 115 154 0 1 0.2 0.2 {}
L 4 120 180 140 180 {}
T {LS_OKB} 115 174 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VIN dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=CMP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=RST dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=HS4_OFF dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=LS4_ONS dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=LS4_OFF dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=H0 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=H1 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=H2 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=H3 dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=H4 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=L0 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=L1 dir=in}
B 5 -142.5 237.5 -137.5 242.5 {name=L2 dir=in}
B 5 -142.5 257.5 -137.5 262.5 {name=L3 dir=in}
B 5 -142.5 277.5 -137.5 282.5 {name=L4 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=HS_ON dir=out}
B 5 137.5 57.5 142.5 62.5 {name=LS_ONB dir=out}
B 5 137.5 77.5 142.5 82.5 {name=QB dir=out}
B 5 137.5 97.5 142.5 102.5 {name=REQB dir=out}
B 5 137.5 117.5 142.5 122.5 {name=HS_ONB dir=out}
B 5 137.5 137.5 142.5 142.5 {name=LS_ON dir=out}
B 5 137.5 157.5 142.5 162.5 {name=HS_OKB dir=out}
B 5 137.5 177.5 142.5 182.5 {name=LS_OKB dir=out}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
