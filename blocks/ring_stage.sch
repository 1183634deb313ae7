v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT ring_stage: one stage of the four-stage differential ring (inverter pair + cross-coupled latch).} 0 -760 0 0 0.3 0.3 {}
T {The pair inverts: outn = not inp, outp = not inn. The latch couples the two halves; it is sized at 0.3 of the} 0 -720 0 0 0.3 0.3 {}
T {pair so that the ring, not the latch, wins: the ring starts from a forced-latched state (bench bands).} 0 -680 0 0 0.3 0.3 {}
T {Starving: one header (gate vtp) and one footer (gate vtn) for the stage, mirrors of ring_trim's diodes; the ring} 0 -640 0 0 0.3 0.3 {}
T {runs near its unstarved speed at the top code, and ring_trim's code scales the drive (the 3-bit trim).} 0 -600 0 0 0.3 0.3 {}
N 40 -340 1420 -340 {lab=vdd}
N 160 -140 1400 -140 {lab=vdp}
N 160 440 1400 440 {lab=vsn}
N 40 640 1420 640 {lab=vss}
N 780 -270 780 -340 {lab=vdd}
N 780 -210 780 -140 {lab=vdp}
N 780 -240 870 -240 {lab=vdd}
N 870 -240 870 -340 {lab=vdd}
N 0 -240 740 -240 {lab=vtp}
N 780 510 780 440 {lab=vsn}
N 780 570 780 640 {lab=vss}
N 780 540 870 540 {lab=vss}
N 870 540 870 640 {lab=vss}
N 0 540 740 540 {lab=vtn}
N 320 -30 320 -140 {lab=vdp}
N 320 30 320 140 {lab=outn}
N 320 140 320 210 {lab=outn}
N 320 270 320 440 {lab=vsn}
N 280 0 280 240 {lab=inp}
N 320 0 410 0 {lab=vdd}
N 320 240 410 240 {lab=vss}
N 620 -30 620 -140 {lab=vdp}
N 620 30 620 140 {lab=outn}
N 620 140 620 210 {lab=outn}
N 620 270 620 440 {lab=vsn}
N 580 0 580 240 {lab=outp}
N 620 0 710 0 {lab=vdd}
N 620 240 710 240 {lab=vss}
N 920 -30 920 -140 {lab=vdp}
N 920 30 920 140 {lab=outp}
N 920 140 920 210 {lab=outp}
N 920 270 920 440 {lab=vsn}
N 880 0 880 240 {lab=outn}
N 920 0 1010 0 {lab=vdd}
N 920 240 1010 240 {lab=vss}
N 1220 -30 1220 -140 {lab=vdp}
N 1220 30 1220 140 {lab=outp}
N 1220 140 1220 210 {lab=outp}
N 1220 270 1220 440 {lab=vsn}
N 1180 0 1180 240 {lab=inn}
N 1220 0 1310 0 {lab=vdd}
N 1220 240 1310 240 {lab=vss}
N 0 140 280 140 {lab=inp}
N 0 400 1180 400 {lab=inn}
N 1180 400 1180 240 {lab=inn}
N 320 140 620 140 {lab=outn}
N 620 140 880 140 {lab=outn}
N 880 0 880 -80 {lab=outn}
N 880 -80 1500 -80 {lab=outn}
N 920 140 1220 140 {lab=outp}
N 1220 140 1500 140 {lab=outp}
N 1140 140 1140 360 {lab=outp}
N 1140 360 580 360 {lab=outp}
N 580 360 580 240 {lab=outp}
N 1400 470 1400 440 {lab=vsn}
N 1400 530 1400 640 {lab=vss}
N 160 -110 160 -140 {lab=vdp}
N 160 -50 160 -30 {lab=vss}
C {ipin.sym} 0 140 0 0 {name=p5 lab=inp}
C {ipin.sym} 0 400 0 0 {name=p6 lab=inn}
C {opin.sym} 1500 140 0 0 {name=p8 lab=outp}
C {opin.sym} 1500 -80 0 0 {name=p7 lab=outn}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=vtp}
C {ipin.sym} 0 540 0 0 {name=p4 lab=vtn}
C {iopin.sym} 40 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 640 0 1 {name=p2 lab=vss}
C {lab_wire.sym} 500 -140 0 0 {name=l1 sig_type=std_logic lab=vdp}
C {lab_wire.sym} 500 440 0 0 {name=l2 sig_type=std_logic lab=vsn}
C {asap7/pfet.sym} 760 -240 2 1 {name=Nph[1:4] model=pmos_lvt l=42n nfin=54}
C {asap7/nfet.sym} 760 540 0 0 {name=Nnf[1:4] model=nmos_lvt l=42n nfin=55}
C {asap7/pfet.sym} 300 0 2 1 {name=Npa model=pmos_lvt l=21n nfin=20}
C {asap7/nfet.sym} 300 240 0 0 {name=Nna model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 410 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 240 0 1 {name=l4 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 0 2 1 {name=Npl1 model=pmos_lvt l=21n nfin=6}
C {asap7/nfet.sym} 600 240 0 0 {name=Nnl1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 710 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 240 0 1 {name=l6 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 900 0 2 1 {name=Npl2 model=pmos_lvt l=21n nfin=6}
C {asap7/nfet.sym} 900 240 0 0 {name=Nnl2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1010 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 0 2 1 {name=Npb model=pmos_lvt l=21n nfin=20}
C {asap7/nfet.sym} 1200 240 0 0 {name=Nnb model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 1310 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 240 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 470 140 0 0 {name=l11 sig_type=std_logic lab=outn}
C {capa.sym} 1400 500 0 0 {name=Cw_vsn value="\{cwire\}" m=1}
C {capa.sym} 160 -80 0 0 {name=Cw_vdp value="\{cwire\}" m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {header: four copies mirror ring_trim's vtp diodes (lvt, l=42n, the same} 795 -200 0 0 0.15 0.15 {}
T {flavour and length, so the ratio holds over corners); four halve the offset} 795 -188 0 0 0.15 0.15 {}
T {footer: four copies mirror ring_trim's vtn diodes, as the header} 795 585 0 0 0.15 0.15 {}
T {pair: with the starving, f = 4.26 GHz at ~13 fF a node (band} 335 45 0 0 0.15 0.15 {}
T {0 top, mid trim)} 335 57 0 0 0.15 0.15 {}
T {pair: n:p = 14:20 balances rise and fall (duty)} 335 285 0 0 0.15 0.15 {}
T {latch: 0.3 of the pair; couples the halves, never holds the} 635 45 0 0 0.15 0.15 {}
T {ring} 635 57 0 0 0.15 0.15 {}
T {latch, as Npl1} 635 285 0 0 0.15 0.15 {}
T {latch, as Npl1} 935 45 0 0 0.15 0.15 {}
T {latch, as Npl1} 935 285 0 0 0.15 0.15 {}
T {pair, as Npa} 1235 45 0 0 0.15 0.15 {}
T {pair, as Nna} 1235 285 0 0 0.15 0.15 {}
T {wire load of the local net} 1420 560 0 0 0.15 0.15 {}
T {wire load of the local net} 180 -40 0 0 0.15 0.15 {}
