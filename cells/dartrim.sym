v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 140 -30 120 -30 {}
L 4 140 -10 120 -10 {}
L 4 140 10 120 10 {}
L 4 140 30 120 30 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vdd dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vss dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=en dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=trim0 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=trim1 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=trim2 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=trim3 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=trim4 dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=isnk0 dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=isnk1 dir=inout}
B 5 137.5 7.5 142.5 12.5 {name=isrc0 dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=isrc1 dir=inout}
T {vdd} -115 -76 0 0 0.2 0.2 {}
T {vss} -115 -56 0 0 0.2 0.2 {}
T {en} -115 -36 0 0 0.2 0.2 {}
T {trim0} -115 -16 0 0 0.2 0.2 {}
T {trim1} -115 4 0 0 0.2 0.2 {}
T {trim2} -115 24 0 0 0.2 0.2 {}
T {trim3} -115 44 0 0 0.2 0.2 {}
T {trim4} -115 64 0 0 0.2 0.2 {}
T {isnk0} 115 -36 0 1 0.2 0.2 {}
T {isnk1} 115 -16 0 1 0.2 0.2 {}
T {isrc0} 115 4 0 1 0.2 0.2 {}
T {isrc1} 115 24 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
