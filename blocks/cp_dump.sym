v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** cp_dump: its own leaf, build/netlists/cp_dump.spice"
}
V {}
S {}
E {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vcp dir=in}
L 4 -60 -40 -50 -40 {}
T {vcp} -45 -45 0 0 0.1 0.1 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=dump dir=inout}
L 4 -60 -20 -50 -20 {}
T {dump} -45 -25 0 0 0.1 0.1 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=nb dir=in}
L 4 -60 0 -50 0 {}
T {nb} -45 -5 0 0 0.1 0.1 {}
B 5 -62.5 17.5 -57.5 22.5 {name=iref dir=inout}
L 4 -60 20 -50 20 {}
T {iref} -45 15 0 0 0.1 0.1 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vcasp dir=in}
L 4 -60 40 -50 40 {}
T {vcasp} -45 35 0 0 0.1 0.1 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
L 4 50 -20 60 -20 {}
T {vdd} 45 -25 0 1 0.1 0.1 {}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
L 4 50 20 60 20 {}
T {vss} 45 15 0 1 0.1 0.1 {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -20 65 0 0 0.15 0.15 {}
