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
L 4 -120 240 120 240 {}
L 4 -120 -20 -120 240 {}
L 4 120 -20 120 240 {}
L 4 120 0 140 0 {}
T {VIN} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {IN} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {PB} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {NB} -115 34 0 0 0.2 0.2 {}
L 4 120 40 140 40 {}
T {OUT0} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
T {OUT1} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
T {OUT2} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {OUT3} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
T {OUT4} 115 114 0 1 0.2 0.2 {}
L 4 120 140 140 140 {}
T {TAP0} 115 134 0 1 0.2 0.2 {}
L 4 120 160 140 160 {}
T {TAP1} 115 154 0 1 0.2 0.2 {}
L 4 120 180 140 180 {}
T {TAP2} 115 174 0 1 0.2 0.2 {}
L 4 120 200 140 200 {}
T {TAP3} 115 194 0 1 0.2 0.2 {}
L 4 120 220 140 220 {}
T {TAP4} 115 214 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VIN dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=PB dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=NB dir=in}
B 5 137.5 37.5 142.5 42.5 {name=OUT0 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=OUT1 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=OUT2 dir=out}
B 5 137.5 97.5 142.5 102.5 {name=OUT3 dir=out}
B 5 137.5 117.5 142.5 122.5 {name=OUT4 dir=out}
B 5 137.5 137.5 142.5 142.5 {name=TAP0 dir=out}
B 5 137.5 157.5 142.5 162.5 {name=TAP1 dir=out}
B 5 137.5 177.5 142.5 182.5 {name=TAP2 dir=out}
B 5 137.5 197.5 142.5 202.5 {name=TAP3 dir=out}
B 5 137.5 217.5 142.5 222.5 {name=TAP4 dir=out}
T {@symname} -60 245 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
