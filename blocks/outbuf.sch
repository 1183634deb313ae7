v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT outbuf: output clock buffer, in -> clk_out pin, drives 20 fF. Two balanced inverters (non-inverting),} 0 -280 0 0 0.3 0.3 {}
T {fanout about 5 per stage: 20 fF is about 400 fins of gate, so 24 fins last and 5 fins first.} 0 -240 0 0 0.3 0.3 {}
T {Equal n and p fins: ASAP7's fins are balanced, so the rise and fall delays match and the duty is kept.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Nb1_p model=pmos_rvt l=21n nfin=5}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {first stage: light load on the mux's output NAND, fanout 5 to the last} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Nb1_n model=nmos_rvt l=21n nfin=5}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {equal fins, balanced rise and fall} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=Nb2_p model=pmos_rvt l=21n nfin=24}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {last stage: 20 fF in about 12 ps, edges about 15 ps} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Nb2_n model=nmos_rvt l=21n nfin=24}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {equal fins, balanced rise and fall} 1920 -10 0 0 0.15 0.15 {}
C {capa.sym} 100 160 0 0 {name=Cw_mid value="\{cwire\}" m=1}
C {lab_pin.sym} 100 130 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 100 190 0 1 {name=l18 lab=vss}
T {wire} 240 150 0 0 0.15 0.15 {}
C {capa.sym} 660 160 0 0 {name=Cw_out value="\{cwire\}" m=1}
C {lab_pin.sym} 660 130 0 1 {name=l19 lab=out}
C {lab_pin.sym} 660 190 0 1 {name=l20 lab=vss}
T {wire} 800 150 0 0 0.15 0.15 {}
