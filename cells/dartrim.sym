v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 120 150 -120 150 {}
L 4 -120 150 -120 -150 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 140 -40 120 -40 {}
L 4 140 -20 120 -20 {}
L 4 140 0 120 0 {}
L 4 140 20 120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 140 40 120 40 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vdd dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vss dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=en dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=trim1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim4 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=isnk0 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=isnk1 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=isrc0 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=isrc1 dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=zen dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=tz0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=tz1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=tz2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=tz3 dir=in}
B 5 137.5 37.5 142.5 42.5 {name=isnkz dir=inout}
T {vdd} -115 -126 0 0 0.2 0.2 {}
T {vss} -115 -106 0 0 0.2 0.2 {}
T {en} -115 -86 0 0 0.2 0.2 {}
T {trim0} -115 -66 0 0 0.2 0.2 {}
T {trim1} -115 -46 0 0 0.2 0.2 {}
T {trim2} -115 -26 0 0 0.2 0.2 {}
T {trim3} -115 -6 0 0 0.2 0.2 {}
T {trim4} -115 14 0 0 0.2 0.2 {}
T {isnk0} 115 -46 0 1 0.2 0.2 {}
T {isnk1} 115 -26 0 1 0.2 0.2 {}
T {isrc0} 115 -6 0 1 0.2 0.2 {}
T {isrc1} 115 14 0 1 0.2 0.2 {}
T {zen} -115 34 0 0 0.2 0.2 {}
T {tz0} -115 54 0 0 0.2 0.2 {}
T {tz1} -115 74 0 0 0.2 0.2 {}
T {tz2} -115 94 0 0 0.2 0.2 {}
T {tz3} -115 114 0 0 0.2 0.2 {}
T {isnkz} 115 34 0 1 0.2 0.2 {}
T {@symname} -40 -180 0 0 0.3 0.3 {}
T {@name} -40 155 0 0 0.2 0.2 {}
