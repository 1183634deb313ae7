v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT ring_stage: one stage of the four-stage differential ring (inverter pair + cross-coupled latch).} 0 -360 0 0 0.3 0.3 {}
T {The pair inverts: outn = not inp, outp = not inn. The latch couples the two halves; it is sized at 0.3 of the} 0 -320 0 0 0.3 0.3 {}
T {pair so that the ring, not the latch, wins: the ring starts from a forced-latched state (bench bands).} 0 -280 0 0 0.3 0.3 {}
T {Starving: one header (gate vtp) and one footer (gate vtn) for the stage, mirrors of ring_trim's diodes; the ring} 0 -240 0 0 0.3 0.3 {}
T {runs near its unstarved speed at the top code, and ring_trim's code scales the drive (the 3-bit trim).} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vtp}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vtn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Nph model=pmos_slvt l=21n nfin=56}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdp}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vtp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {header: mirror of ring_trim's vtp diode (45 fins, l=42n); starves the stage moderately} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Nnf model=nmos_slvt l=21n nfin=45}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=vsn}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=vtn}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {footer: mirror of ring_trim's vtn diode, as the header} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=Npa model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdp}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {pair: with the starving, f = 4.26 GHz at ~13 fF a node (band 0 top, mid trim)} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Nna model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vsn}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {pair: n:p = 14:20 balances rise and fall (duty)} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=Npb model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdp}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {pair, as Npa} 240 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 160 0 0 {name=Nnb model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vsn}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vss}
T {pair, as Nna} 800 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 160 0 0 {name=Npl1 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=vdp}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vdd}
T {latch: 0.3 of the pair; couples the halves, never holds the ring} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=Nnl1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vsn}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {latch, as Npl1} 1920 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 320 0 0 {name=Npl2 model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vdp}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vdd}
T {latch, as Npl1} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=Nnl2 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vsn}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {latch, as Npl1} 800 310 0 0 0.15 0.15 {}
C {capa.sym} 1220 320 0 0 {name=Cw_vdp value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 290 0 1 {name=l41 lab=vdp}
C {lab_pin.sym} 1220 350 0 1 {name=l42 lab=vss}
T {wire load of the local net} 1360 310 0 0 0.15 0.15 {}
C {capa.sym} 1780 320 0 0 {name=Cw_vsn value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 290 0 1 {name=l43 lab=vsn}
C {lab_pin.sym} 1780 350 0 1 {name=l44 lab=vss}
T {wire load of the local net} 1920 310 0 0 0.15 0.15 {}
