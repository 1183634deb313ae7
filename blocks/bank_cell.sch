v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT bank_cell: one cell of the band bank on one ring node. The node drives the gate net g through the metal} 0 -460 0 0 0.3 0.3 {}
T {finger capacitor Cc, and Rg holds the average of g at en: vdd when the cell is in, 0 when it is out. In, the} 0 -420 0 0 0.3 0.3 {}
T {varactors Nvs and Nvr (plates on bp, the bank's plate net) tune with vdd - vctrl, and Nf (plate on vss) adds a} 0 -380 0 0 0.3 0.3 {}
T {fixed capacitance; out, all three sit depleted. Nothing switches the node, so nothing rectifies its swing.} 0 -340 0 0 0.3 0.3 {}
N 0 0 170 0 {lab=node}
N 230 0 300 0 {lab=g}
N 300 0 400 0 {lab=g}
N 400 0 600 0 {lab=g}
N 600 0 800 0 {lab=g}
N 800 0 900 0 {lab=g}
N 300 -70 300 0 {lab=g}
N 400 0 400 120 {lab=g}
N 600 0 600 120 {lab=g}
N 800 0 800 120 {lab=g}
C {iopin.sym} 0 0 0 0 {name=p1 lab=node}
C {iopin.sym} 0 300 0 0 {name=p2 lab=bp}
C {ipin.sym} 0 340 0 0 {name=p3 lab=en}
C {iopin.sym} 0 380 0 0 {name=p4 lab=vss}
C {capa.sym} 200 0 1 0 {name=Cc value="\{8*((ns+nr)*50e-18+nf*56e-18)*cspread\}" m=1}
T {Cc: 8 times the cell's MOS capacitance, so that the} 60 -60 0 0 0.15 0.15 {}
T {ideal share of the node stays near 1/9 and the bank} 60 -48 0 0 0.15 0.15 {}
T {follows the ring's own oxide over corners} 60 -36 0 0 0.15 0.15 {}
C {res.sym} 300 -100 0 0 {name=Rg value="\{0.5n/(8*((ns+nr)*50e-18+nf*56e-18))*rspread\}" m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l1 lab=en}
T {Rg: Rg*Cc = 0.5 ns, 1.5 periods: g follows vctrl's steps} 320 -140 0 0 0.15 0.15 {}
T {within a bench level and loses under 6 uW a cell} 320 -128 0 0 0.15 0.15 {}
C {lab_wire.sym} 500 0 0 0 {name=l2 lab=g}
C {asap7/nfet.sym} 420 120 0 0 {name=Nvs model=nmos_slvt l=21n nfin=\{ns\}}
C {lab_pin.sym} 440 90 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 440 120 0 1 {name=l4 lab=bp}
C {lab_pin.sym} 440 150 0 1 {name=l5 lab=bp}
T {high knee: slvt, gain rises towards 0.50 V} 450 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 120 0 0 {name=Nvr model=nmos_sram l=21n nfin=\{nr\}}
C {lab_pin.sym} 640 90 0 1 {name=l6 lab=bp}
C {lab_pin.sym} 640 120 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 640 150 0 1 {name=l8 lab=bp}
T {low knee: sram, gain falls towards 0.50 V; the two} 650 170 0 0 0.15 0.15 {}
T {flavours in parallel flatten the sum} 650 182 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 820 120 0 0 {name=Nf model=nmos_rvt l=21n nfin=\{nf\}}
C {lab_pin.sym} 840 90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 840 150 0 1 {name=l11 lab=vss}
T {fixed: inverted over the swing when in, the step} 850 170 0 0 0.15 0.15 {}
T {between bands} 850 182 0 0 0.15 0.15 {}
C {capa.sym} 900 30 0 0 {name=Cw_g value="\{cwire\}" m=1}
C {lab_pin.sym} 900 60 0 0 {name=l12 lab=vss}
T {wire load of the local net} 920 20 0 0 0.15 0.15 {}
