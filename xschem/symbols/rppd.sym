v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=res
format="@spiceprefix@name @pinlist @body @model w=@w l=@l m=1 b=@b rzspec=@rzspec"
template="name=R1
w=0.5u
l=0.5u
b=0
model=rppd
body=vss
rzspec=35e-6
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 20 0 30 {}
L 4 0 20 7.5 17.5 {}
L 4 -7.5 12.5 7.5 17.5 {}
L 4 -7.5 12.5 7.5 7.5 {}
L 4 -7.5 2.5 7.5 7.5 {}
L 4 -7.5 2.5 7.5 -2.5 {}
L 4 -7.5 -7.5 7.5 -2.5 {}
L 4 -7.5 -7.5 7.5 -12.5 {}
L 4 -7.5 -17.5 7.5 -12.5 {}
L 4 -7.5 -17.5 0 -20 {}
L 4 0 -30 0 -20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout propag=1 sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout propag=0 sim_pinnumber=2}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {@w/@l} 15 -3.75 0 0 0.15 0.15 {}
T {heads @rzspec} 15 16.25 0 0 0.15 0.15 {}
