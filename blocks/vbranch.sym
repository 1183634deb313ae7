v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nfv=@nfv nff=@nff"
template="name=x1 nfv=16 nff=16"
}
V {}
S {}
E {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=node dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vctrl dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vfix dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=shaped dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name nfv=@nfv nff=@nff} -50 55 0 0 0.15 0.15 {}
