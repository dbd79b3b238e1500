v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 7 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 140 0 160 {}
T {vss} 5 120 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 -120 -110 -100 -110 {}
T {vinp} -95 -115 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vinp dir=in}
L 7 -120 -80 -100 -80 {}
T {vinn} -95 -85 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vinn dir=in}
L 7 100 0 120 0 {}
T {vout} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vout dir=out}
L 7 -120 -50 -100 -50 {}
T {ib} -95 -55 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ib dir=in}
L 7 -120 -20 -100 -20 {}
T {en} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=in}
L 7 -120 10 -100 10 {}
T {en_b} -95 5 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=en_b dir=in}
L 7 -120 40 -100 40 {}
T {pd} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
L 7 -120 70 -100 70 {}
T {pd_b} -95 65 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=pd_b dir=in}
T {@symname} -60 -175 0 0 0.25 0.25 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
