v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist sg13_hv_pmos w=@w l=@l ng=@ng m=1 as='@w / @ng * (0.34u + (@ng - 1) / 2 * 0.38u)' ad='@w / @ng * (0.34u + (@ng - 1) / 2 * 0.38u)' ps='2 * (@w / @ng * ((@ng - 1) / 2 + 1) + 0.34u + (@ng - 1) / 2 * 0.38u)' pd='2 * (@w / @ng * ((@ng - 1) / 2 + 1) + 0.34u + (@ng - 1) / 2 * 0.38u)'"
template="name=M1
w=1u
l=1u
ng=1
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 -6 0 {}
A 4 -3 0 3 0 360 {}
L 4 2 -16 2 16 {}
L 4 7.5 0 20 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -10 0 0 0.2 0.2 {}
T {@w/@l} 25 5 0 0 0.15 0.15 {}
