v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ns=@ns nr=@nr nf=@nf"
template="name=x1 ns=8 nr=6 nf=20"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=node dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=bp dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name ns=@ns nr=@nr nf=@nf} -50 35 0 0 0.15 0.15 {}
