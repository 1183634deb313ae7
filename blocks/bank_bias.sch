v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT bank_bias: the plate select of the whole band bank. The plate net bp of every varactor goes to vctrl} 0 -420 0 0 0.3 0.3 {}
T {(shaped high) or to vfix (shaped low, fallback) through a transmission gate, which passes 0.15 to 0.55 V both} 0 -380 0 0 0.3 0.3 {}
T {ways. The plate carries only the varactors' currents, and the p and n halves of the ring cancel in it.} 0 -340 0 0 0.3 0.3 {}
N 0 0 200 0 {lab=shaped}
N 200 -60 200 60 {lab=shaped}
N 240 -30 240 30 {lab=shb}
N 240 0 500 0 {lab=shb}
N 0 200 560 200 {lab=vctrl}
N 560 200 560 150 {lab=vctrl}
N 560 200 560 250 {lab=vctrl}
N 560 90 560 60 {lab=bp}
N 560 310 560 340 {lab=bp}
N 560 60 1000 60 {lab=bp}
N 560 340 1000 340 {lab=bp}
N 1000 60 1000 340 {lab=bp}
N 0 500 560 500 {lab=vfix}
N 560 500 560 450 {lab=vfix}
N 560 500 560 550 {lab=vfix}
N 560 390 560 340 {lab=bp}
N 560 610 560 640 {lab=bp}
N 560 640 1000 640 {lab=bp}
N 1000 340 1000 640 {lab=bp}
N 1000 340 1200 340 {lab=bp}
C {ipin.sym} 0 0 0 0 {name=p1 lab=shaped}
C {iopin.sym} 0 200 0 0 {name=p2 lab=vctrl}
C {iopin.sym} 0 500 0 0 {name=p3 lab=vfix}
C {iopin.sym} 1200 340 0 0 {name=p4 lab=bp}
C {iopin.sym} 0 760 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 800 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 220 -60 0 0 {name=Nip model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 240 -60 0 1 {name=l2 lab=vdd}
T {inverter: shb for the gates' other halves} 260 -80 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 220 60 0 0 {name=Nin model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 240 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 240 60 0 1 {name=l4 lab=vss}
T {inverter, as Nip} 260 70 0 0 0.15 0.15 {}
C {lab_wire.sym} 400 0 0 0 {name=l5 lab=shb}
C {asap7/nfet.sym} 540 120 0 0 {name=Nsn model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 520 120 0 0 {name=l6 lab=shaped}
C {lab_pin.sym} 560 120 0 1 {name=l7 lab=vss}
T {shaped, n half: 8 fins keep the plate's RC} 580 100 0 0 0.15 0.15 {}
T {under 1/10 of a period with band 7 in} 580 112 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 540 280 0 0 {name=Nsp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 520 280 0 0 {name=l8 lab=shb}
C {lab_pin.sym} 560 280 0 1 {name=l9 lab=vdd}
T {shaped, p half: passes the top of the range} 580 270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 540 420 0 0 {name=Nfn model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 520 420 0 0 {name=l10 lab=shb}
C {lab_pin.sym} 560 420 0 1 {name=l11 lab=vss}
T {fallback, n half: plate on vfix = vmid} 580 400 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 540 580 0 0 {name=Nfp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 520 580 0 0 {name=l12 lab=shaped}
C {lab_pin.sym} 560 580 0 1 {name=l13 lab=vdd}
T {fallback, p half} 580 570 0 0 0.15 0.15 {}
C {capa.sym} 1100 370 0 0 {name=Cbp value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 1100 400 0 0 {name=l14 lab=vss}
T {holds the plate against the ring's even harmonics} 1120 360 0 0 0.15 0.15 {}
C {capa.sym} 400 60 0 0 {name=Cw_shb value="\{cwire\}" m=1}
C {lab_pin.sym} 400 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=shb}
T {wire load of the local net} 420 50 0 0 0.15 0.15 {}
