v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT ring_trim: starving bias of the ring with a 3-bit trim (trim2 trim1 trim0, MSB first; higher code = more} 0 -440 0 0 0.3 0.3 {}
T {drive = faster). The bias sinks Iring = 20 uA from ib; the pmos diode Npd takes it (5 uA a fin). Pmos legs mirror} 0 -400 0 0 0.3 0.3 {}
T {it into the nmos diode that makes vtn: base 5 fins plus 1, 2, 4 fins (trim0..2), so the current runs 5 to 12 units} 0 -360 0 0 0.3 0.3 {}
T {of 5 uA (25 to 60 uA). The ring's f goes as about I^0.35 to I^0.25 over this range: the largest step (code 0 -> 1)} 0 -320 0 0 0.3 0.3 {}
T {is about 7 % of f and the range about 1.36 (code 000 to 111). Design centre: code 010 (the corner spread is} 0 -280 0 0 0.3 0.3 {}
T {asymmetric: ss needs more speed than ff needs less). An nmos mirror and a pmos diode make vtp; each ring_stage's} 0 -240 0 0 0.3 0.3 {}
T {header and footer mirror the diodes.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ib}
C {ipin.sym} -200 40 0 0 {name=p2 lab=trim2}
C {ipin.sym} -200 80 0 0 {name=p3 lab=trim1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=trim0}
C {opin.sym} -200 160 0 0 {name=p5 lab=vtp}
C {opin.sym} -200 200 0 0 {name=p6 lab=vtn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Npd model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {reference diode for Iring = 20 uA (l=42n: mirror accuracy)} 240 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 0 0 0 {name=Npm0 model=pmos_lvt l=42n nfin=5}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=vtn}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vdd}
T {base leg: 5 units (25 uA)} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=Npm1 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=l0}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {trim0 leg: 1 unit} 1360 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 0 0 0 {name=Npm2 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=l1}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vdd}
T {trim1 leg: 2 units} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=Npm3 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=l2}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {trim2 leg: 4 units} 240 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 160 0 0 {name=Nsw0 model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=vtn}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=l0}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vss}
T {leg switch: drop under 30 mV, the leg stays saturated} 800 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 160 0 0 {name=Nsw1 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=vtn}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=l1}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vss}
T {leg switch, as Nsw0} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=Nsw2 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=vtn}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=trim2}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=l2}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {leg switch, as Nsw0} 1920 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 320 0 0 {name=Nnd model=nmos_lvt l=42n nfin=45}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=vtn}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=vtn}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vss}
T {vtn diode: weak inversion, so the footers (45 fins, l=21n) starve the ring} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=Nnm model=nmos_lvt l=42n nfin=45}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=vtp}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=vtn}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {mirror into the vtp diode (1:1)} 800 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 0 0 {name=Npd2 model=pmos_lvt l=42n nfin=45}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=vtp}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=vtp}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vdd}
T {vtp diode, as Nnd for the headers} 1360 310 0 0 0.15 0.15 {}
C {capa.sym} 1780 320 0 0 {name=Cw_l0 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 290 0 1 {name=l45 lab=l0}
C {lab_pin.sym} 1780 350 0 1 {name=l46 lab=vss}
T {wire load} 1920 310 0 0 0.15 0.15 {}
C {capa.sym} 100 480 0 0 {name=Cw_l1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 450 0 1 {name=l47 lab=l1}
C {lab_pin.sym} 100 510 0 1 {name=l48 lab=vss}
T {wire load} 240 470 0 0 0.15 0.15 {}
C {capa.sym} 660 480 0 0 {name=Cw_l2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 450 0 1 {name=l49 lab=l2}
C {lab_pin.sym} 660 510 0 1 {name=l50 lab=vss}
T {wire load} 800 470 0 0 0.15 0.15 {}
