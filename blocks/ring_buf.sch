v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT ring_buf: ring nodes (near rail to rail) to a rail-to-rail clock pair, out in phase with inp.} 0 -280 0 0 0.3 0.3 {}
T {Small first inverters load the ring lightly; a weak cross-coupled pair between the halves holds them in} 0 -240 0 0 0.3 0.3 {}
T {antiphase (duty 50 +-5 %); the output inverters drive the prescaler and the bypass mux.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {opin.sym} -200 120 0 0 {name=p4 lab=outb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Np1 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {first inverter: small, ~0.3 fF on the ring node} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Nn1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {first inverter, n:p for a centred threshold} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=Np2 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {first inverter of the other half} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Nn2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {as Nn1} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=Npx1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=a}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=b}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {weak cross-coupling: keeps a and b in antiphase (duty)} 240 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 160 0 0 {name=Nnx1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=a}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=b}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vss}
T {weak cross-coupling} 800 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 160 0 0 {name=Npx2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vdd}
T {weak cross-coupling} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=Nnx2 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=b}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {weak cross-coupling} 1920 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 320 0 0 {name=Np3 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=out}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=a}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vdd}
T {output inverter: drives ~5 fF (prescaler, mux) in < 15 ps} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=Nn3 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=out}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=a}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {output inverter} 800 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 0 0 {name=Np4 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=outb}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vdd}
T {output inverter of the other half} 1360 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 320 0 0 {name=Nn4 model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vss}
T {output inverter} 1920 310 0 0 0.15 0.15 {}
C {capa.sym} 100 480 0 0 {name=Cw_a value="\{cwire\}" m=1}
C {lab_pin.sym} 100 450 0 1 {name=l49 lab=a}
C {lab_pin.sym} 100 510 0 1 {name=l50 lab=vss}
T {wire load of the local net} 240 470 0 0 0.15 0.15 {}
C {capa.sym} 660 480 0 0 {name=Cw_b value="\{cwire\}" m=1}
C {lab_pin.sym} 660 450 0 1 {name=l51 lab=b}
C {lab_pin.sym} 660 510 0 1 {name=l52 lab=vss}
T {wire load of the local net} 800 470 0 0 0.15 0.15 {}
