v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inn dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=en dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=pre dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=rel dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=det dir=out}
B 5 137.5 17.5 142.5 22.5 {name=det_ref dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -115 -66 0 0 0.2 0.2 {}
T {inn} -115 -46 0 0 0.2 0.2 {}
T {iref} -115 -6 0 0 0.2 0.2 {}
T {en} -115 14 0 0 0.2 0.2 {}
T {pre} -115 34 0 0 0.2 0.2 {}
T {rel} -115 54 0 0 0.2 0.2 {}
T {det} 115 -26 0 1 0.2 0.2 {}
T {det_ref} 115 14 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 62 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 125 -96 0 0 0.2 0.2 {}
