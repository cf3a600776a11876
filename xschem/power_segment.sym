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
L 4 -120 160 120 160 {}
L 4 -120 -20 -120 160 {}
L 4 120 -20 120 160 {}
L 4 120 0 140 0 {}
T {VIN} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {LX} 115 34 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {HS_PU} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {HS_PD} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {LS_PU} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {LS_PD} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {LS_HOLD} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {HS_HOLD} -115 94 0 0 0.2 0.2 {}
L 4 120 60 140 60 {}
T {HS_GATE} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {LS_GATE} 115 74 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VIN dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=LX dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=HS_PU dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=HS_PD dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=LS_PU dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=LS_PD dir=in}
B 5 137.5 57.5 142.5 62.5 {name=HS_GATE dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=LS_GATE dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=LS_HOLD dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=HS_HOLD dir=in}
L 4 -140 120 -120 120 {}
T {HS_STEP} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {NBS} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=HS_STEP dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=NBS dir=in}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
