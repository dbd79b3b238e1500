v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=in_d dir=in}
L 4 -120 40 -100 40 {}
T {in_d} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=in_o dir=in}
L 4 -120 60 -100 60 {}
T {in_o} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=tail dir=inout}
L 4 -120 80 -100 80 {}
T {tail} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=o1 dir=out}
L 4 -120 100 -100 100 {}
T {o1} -95 94 0 0 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {}
T {@name} 0 -35 0 0 0.25 0.25 {}
