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
L 4 -120 60 120 60 {}
L 4 -120 -20 -120 60 {}
L 4 120 -20 120 60 {}
L 4 120 0 140 0 {}
T {VIN} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {IN} -115 -6 0 0 0.2 0.2 {}
L 4 120 40 140 40 {}
T {OUT} 115 34 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VIN dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in}
B 5 137.5 37.5 142.5 42.5 {name=OUT dir=out}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
