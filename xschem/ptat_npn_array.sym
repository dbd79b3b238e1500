v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=va dir=inout}
L 4 -120 0 -100 0 {}
T {va} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vq2 dir=inout}
L 4 -120 20 -100 20 {}
T {vq2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
L 4 -120 40 -100 40 {}
T {vss} -95 34 0 0 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {}
T {@name} 0 -35 0 0 0.25 0.25 {}
