v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND tri-state phase-frequency detector (the nine-NAND edge-latch form), rising edges of ref and fb.} 0 -480 0 0 0.3 0.3 {}
T {Each side: input inverter (R = not ref), G1 = nand(R, ub), edge latch G2 = nand(G1, G3), G3 = nand(G2, rd),} 0 -440 0 0 0.3 0.3 {}
T {ub = nand3(G1, G2, rd) (active low up). ref rising -> R falling -> ub falls. Both ub and db low -> rs =} 0 -400 0 0 0.3 0.3 {}
T {nand4(G1, G2, G1', G2') falls -> delay -> rd falls -> both released; rd also takes rst (active low): rd =} 0 -360 0 0 0.3 0.3 {}
T {rsdel and rst, so rst low holds up = dn = 0 (refmon's ref_ok: a missing reference stops the pump at once).} 0 -320 0 0 0.3 0.3 {}
T {Reset delay: rs -> 4 inverters -> nand(.,rst) -> inverter = rd; both pulses last about 40 ps at zero skew at tt,} 0 -280 0 0 0.3 0.3 {}
T {above the pump's ~20 ps switch turn-on + 10 ps, short to keep the reset-pulse noise small.} 0 -240 0 0 0.3 0.3 {}
T {Outputs: ub -> inverter -> \{ always-on transmission gate -> up ; inverter -> upb \}, so up and upb cross together.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -200 120 0 0 {name=p4 lab=up}
C {opin.sym} -200 160 0 0 {name=p5 lab=upb}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn}
C {opin.sym} -200 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=NRp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=rr}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {R = not ref; 2 fins: sharp edge into G1 whatever ref's source} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=NRn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=rr}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {as the pmos} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=NVp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=vv}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {V = not fb, same as the ref side so the two paths match} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=NVn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=vv}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {as the pmos} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=NU1a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=g1u}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=rr}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {G1 pull-up on R low; 2 fins (ASAP7 pmos is the stronger device)} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 160 0 0 {name=NU1b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=g1u}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=ub}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vdd}
T {G1 pull-up on ub low} 800 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 160 0 0 {name=NU1c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=g1u}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=rr}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=su1}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vss}
T {G1 series pull-down; 3 fins so the stack of two matches the pmos} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=NU1d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=su1}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=ub}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {second of the stack} 1920 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 320 0 0 {name=NU2a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=g2u}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=g1u}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vdd}
T {latch gate, same size as G1} 240 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 320 0 0 {name=NU2b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=g2u}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=g3u}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vdd}
T {latch gate} 800 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 320 0 0 {name=NU2c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=g2u}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=g1u}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=su2}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vss}
T {stack of two} 1360 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 320 0 0 {name=NU2d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=su2}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=g3u}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vss}
T {stack of two} 1920 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 480 0 0 {name=NU3a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 450 0 1 {name=l49 lab=g3u}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=g2u}
C {lab_pin.sym} 120 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 480 0 1 {name=l52 lab=vdd}
T {latch gate} 240 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 480 0 0 {name=NU3b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 450 0 1 {name=l53 lab=g3u}
C {lab_pin.sym} 640 480 0 0 {name=l54 lab=rd}
C {lab_pin.sym} 680 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 680 480 0 1 {name=l56 lab=vdd}
T {rd low sets G3 high (reset)} 800 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 480 0 0 {name=NU3c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 450 0 1 {name=l57 lab=g3u}
C {lab_pin.sym} 1200 480 0 0 {name=l58 lab=g2u}
C {lab_pin.sym} 1240 510 0 1 {name=l59 lab=su3}
C {lab_pin.sym} 1240 480 0 1 {name=l60 lab=vss}
T {stack of two} 1360 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 480 0 0 {name=NU3d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 450 0 1 {name=l61 lab=su3}
C {lab_pin.sym} 1760 480 0 0 {name=l62 lab=rd}
C {lab_pin.sym} 1800 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l64 lab=vss}
T {stack of two} 1920 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 640 0 0 {name=NU4a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 610 0 1 {name=l65 lab=ub}
C {lab_pin.sym} 80 640 0 0 {name=l66 lab=g1u}
C {lab_pin.sym} 120 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 640 0 1 {name=l68 lab=vdd}
T {output gate pull-up: ends the up pulse on rd low} 240 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 640 0 0 {name=NU4b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=ub}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=g2u}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vdd}
T {pull-up on G2 low} 800 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 640 0 0 {name=NU4c model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 610 0 1 {name=l73 lab=ub}
C {lab_pin.sym} 1200 640 0 0 {name=l74 lab=rd}
C {lab_pin.sym} 1240 670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1240 640 0 1 {name=l76 lab=vdd}
T {pull-up on rd low (reset)} 1360 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 640 0 0 {name=NU4d model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 610 0 1 {name=l77 lab=ub}
C {lab_pin.sym} 1760 640 0 0 {name=l78 lab=g1u}
C {lab_pin.sym} 1800 670 0 1 {name=l79 lab=su4}
C {lab_pin.sym} 1800 640 0 1 {name=l80 lab=vss}
T {stack of three: 4 fins so ub falls as fast as a 2-fin inverter} 1920 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 800 0 0 {name=NU4e model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 770 0 1 {name=l81 lab=su4}
C {lab_pin.sym} 80 800 0 0 {name=l82 lab=g2u}
C {lab_pin.sym} 120 830 0 1 {name=l83 lab=su5}
C {lab_pin.sym} 120 800 0 1 {name=l84 lab=vss}
T {stack of three} 240 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 800 0 0 {name=NU4f model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 770 0 1 {name=l85 lab=su5}
C {lab_pin.sym} 640 800 0 0 {name=l86 lab=rd}
C {lab_pin.sym} 680 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l88 lab=vss}
T {stack of three} 800 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 800 0 0 {name=ND1a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 770 0 1 {name=l89 lab=g1d}
C {lab_pin.sym} 1200 800 0 0 {name=l90 lab=vv}
C {lab_pin.sym} 1240 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1240 800 0 1 {name=l92 lab=vdd}
T {as NU1a} 1360 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 800 0 0 {name=ND1b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 770 0 1 {name=l93 lab=g1d}
C {lab_pin.sym} 1760 800 0 0 {name=l94 lab=db}
C {lab_pin.sym} 1800 830 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1800 800 0 1 {name=l96 lab=vdd}
T {as NU1b} 1920 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 960 0 0 {name=ND1c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 930 0 1 {name=l97 lab=g1d}
C {lab_pin.sym} 80 960 0 0 {name=l98 lab=vv}
C {lab_pin.sym} 120 990 0 1 {name=l99 lab=sd1}
C {lab_pin.sym} 120 960 0 1 {name=l100 lab=vss}
T {as NU1c} 240 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 960 0 0 {name=ND1d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 930 0 1 {name=l101 lab=sd1}
C {lab_pin.sym} 640 960 0 0 {name=l102 lab=db}
C {lab_pin.sym} 680 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 960 0 1 {name=l104 lab=vss}
T {as NU1d} 800 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 960 0 0 {name=ND2a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 930 0 1 {name=l105 lab=g2d}
C {lab_pin.sym} 1200 960 0 0 {name=l106 lab=g1d}
C {lab_pin.sym} 1240 990 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1240 960 0 1 {name=l108 lab=vdd}
T {as NU2a} 1360 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 960 0 0 {name=ND2b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 930 0 1 {name=l109 lab=g2d}
C {lab_pin.sym} 1760 960 0 0 {name=l110 lab=g3d}
C {lab_pin.sym} 1800 990 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1800 960 0 1 {name=l112 lab=vdd}
T {as NU2b} 1920 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1120 0 0 {name=ND2c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 1090 0 1 {name=l113 lab=g2d}
C {lab_pin.sym} 80 1120 0 0 {name=l114 lab=g1d}
C {lab_pin.sym} 120 1150 0 1 {name=l115 lab=sd2}
C {lab_pin.sym} 120 1120 0 1 {name=l116 lab=vss}
T {as NU2c} 240 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1120 0 0 {name=ND2d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 1090 0 1 {name=l117 lab=sd2}
C {lab_pin.sym} 640 1120 0 0 {name=l118 lab=g3d}
C {lab_pin.sym} 680 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 680 1120 0 1 {name=l120 lab=vss}
T {as NU2d} 800 1110 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1120 0 0 {name=ND3a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 1090 0 1 {name=l121 lab=g3d}
C {lab_pin.sym} 1200 1120 0 0 {name=l122 lab=g2d}
C {lab_pin.sym} 1240 1150 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1240 1120 0 1 {name=l124 lab=vdd}
T {as NU3a} 1360 1110 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1120 0 0 {name=ND3b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 1090 0 1 {name=l125 lab=g3d}
C {lab_pin.sym} 1760 1120 0 0 {name=l126 lab=rd}
C {lab_pin.sym} 1800 1150 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1800 1120 0 1 {name=l128 lab=vdd}
T {as NU3b} 1920 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1280 0 0 {name=ND3c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 1250 0 1 {name=l129 lab=g3d}
C {lab_pin.sym} 80 1280 0 0 {name=l130 lab=g2d}
C {lab_pin.sym} 120 1310 0 1 {name=l131 lab=sd3}
C {lab_pin.sym} 120 1280 0 1 {name=l132 lab=vss}
T {as NU3c} 240 1270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1280 0 0 {name=ND3d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 1250 0 1 {name=l133 lab=sd3}
C {lab_pin.sym} 640 1280 0 0 {name=l134 lab=rd}
C {lab_pin.sym} 680 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 680 1280 0 1 {name=l136 lab=vss}
T {as NU3d} 800 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1280 0 0 {name=ND4a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 1250 0 1 {name=l137 lab=db}
C {lab_pin.sym} 1200 1280 0 0 {name=l138 lab=g1d}
C {lab_pin.sym} 1240 1310 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1240 1280 0 1 {name=l140 lab=vdd}
T {as NU4a} 1360 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1280 0 0 {name=ND4b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 1250 0 1 {name=l141 lab=db}
C {lab_pin.sym} 1760 1280 0 0 {name=l142 lab=g2d}
C {lab_pin.sym} 1800 1310 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1800 1280 0 1 {name=l144 lab=vdd}
T {as NU4b} 1920 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1440 0 0 {name=ND4c model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1410 0 1 {name=l145 lab=db}
C {lab_pin.sym} 80 1440 0 0 {name=l146 lab=rd}
C {lab_pin.sym} 120 1470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 120 1440 0 1 {name=l148 lab=vdd}
T {as NU4c} 240 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1440 0 0 {name=ND4d model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 1410 0 1 {name=l149 lab=db}
C {lab_pin.sym} 640 1440 0 0 {name=l150 lab=g1d}
C {lab_pin.sym} 680 1470 0 1 {name=l151 lab=sd4}
C {lab_pin.sym} 680 1440 0 1 {name=l152 lab=vss}
T {as NU4d} 800 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 1440 0 0 {name=ND4e model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 1410 0 1 {name=l153 lab=sd4}
C {lab_pin.sym} 1200 1440 0 0 {name=l154 lab=g2d}
C {lab_pin.sym} 1240 1470 0 1 {name=l155 lab=sd5}
C {lab_pin.sym} 1240 1440 0 1 {name=l156 lab=vss}
T {as NU4e} 1360 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 1440 0 0 {name=ND4f model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 1410 0 1 {name=l157 lab=sd5}
C {lab_pin.sym} 1760 1440 0 0 {name=l158 lab=rd}
C {lab_pin.sym} 1800 1470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1800 1440 0 1 {name=l160 lab=vss}
T {as NU4f} 1920 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1600 0 0 {name=NS1a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 1570 0 1 {name=l161 lab=rs}
C {lab_pin.sym} 80 1600 0 0 {name=l162 lab=g1u}
C {lab_pin.sym} 120 1630 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 120 1600 0 1 {name=l164 lab=vdd}
T {four parallel pull-ups: 1 fin each keeps the rs load small} 240 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 1600 0 0 {name=NS1b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 1570 0 1 {name=l165 lab=rs}
C {lab_pin.sym} 640 1600 0 0 {name=l166 lab=g2u}
C {lab_pin.sym} 680 1630 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 680 1600 0 1 {name=l168 lab=vdd}
T {pull-up} 800 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1600 0 0 {name=NS1c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1570 0 1 {name=l169 lab=rs}
C {lab_pin.sym} 1200 1600 0 0 {name=l170 lab=g1d}
C {lab_pin.sym} 1240 1630 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1240 1600 0 1 {name=l172 lab=vdd}
T {pull-up} 1360 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1600 0 0 {name=NS1d model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l173 lab=rs}
C {lab_pin.sym} 1760 1600 0 0 {name=l174 lab=g2d}
C {lab_pin.sym} 1800 1630 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1800 1600 0 1 {name=l176 lab=vdd}
T {pull-up} 1920 1590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1760 0 0 {name=NS1e model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 1730 0 1 {name=l177 lab=rs}
C {lab_pin.sym} 80 1760 0 0 {name=l178 lab=g1u}
C {lab_pin.sym} 120 1790 0 1 {name=l179 lab=ss1}
C {lab_pin.sym} 120 1760 0 1 {name=l180 lab=vss}
T {stack of four: 4 fins each so rs falls in about one gate delay} 240 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1760 0 0 {name=NS1f model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 1730 0 1 {name=l181 lab=ss1}
C {lab_pin.sym} 640 1760 0 0 {name=l182 lab=g1d}
C {lab_pin.sym} 680 1790 0 1 {name=l183 lab=ss2}
C {lab_pin.sym} 680 1760 0 1 {name=l184 lab=vss}
T {stack of four (sides alternate so both see the same stack position mix)} 800 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 1760 0 0 {name=NS1g model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 1730 0 1 {name=l185 lab=ss2}
C {lab_pin.sym} 1200 1760 0 0 {name=l186 lab=g2u}
C {lab_pin.sym} 1240 1790 0 1 {name=l187 lab=ss3}
C {lab_pin.sym} 1240 1760 0 1 {name=l188 lab=vss}
T {stack of four} 1360 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 1760 0 0 {name=NS1h model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 1730 0 1 {name=l189 lab=ss3}
C {lab_pin.sym} 1760 1760 0 0 {name=l190 lab=g2d}
C {lab_pin.sym} 1800 1790 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1800 1760 0 1 {name=l192 lab=vss}
T {stack of four} 1920 1750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1920 0 0 {name=NK1p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 1890 0 1 {name=l193 lab=k1}
C {lab_pin.sym} 80 1920 0 0 {name=l194 lab=rs}
C {lab_pin.sym} 120 1950 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 120 1920 0 1 {name=l196 lab=vdd}
T {delay stage 1: 1 fin, slow on purpose (dead-zone delay)} 240 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1920 0 0 {name=NK1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 1890 0 1 {name=l197 lab=k1}
C {lab_pin.sym} 640 1920 0 0 {name=l198 lab=rs}
C {lab_pin.sym} 680 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l200 lab=vss}
T {delay stage 1} 800 1910 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1920 0 0 {name=NK2p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1890 0 1 {name=l201 lab=k2}
C {lab_pin.sym} 1200 1920 0 0 {name=l202 lab=k1}
C {lab_pin.sym} 1240 1950 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1240 1920 0 1 {name=l204 lab=vdd}
T {delay stage 2} 1360 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 1920 0 0 {name=NK2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1890 0 1 {name=l205 lab=k2}
C {lab_pin.sym} 1760 1920 0 0 {name=l206 lab=k1}
C {lab_pin.sym} 1800 1950 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1800 1920 0 1 {name=l208 lab=vss}
T {delay stage 2} 1920 1910 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2080 0 0 {name=NK3p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 2050 0 1 {name=l209 lab=k3}
C {lab_pin.sym} 80 2080 0 0 {name=l210 lab=k2}
C {lab_pin.sym} 120 2110 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 120 2080 0 1 {name=l212 lab=vdd}
T {delay stage 3} 240 2070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2080 0 0 {name=NK3n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 2050 0 1 {name=l213 lab=k3}
C {lab_pin.sym} 640 2080 0 0 {name=l214 lab=k2}
C {lab_pin.sym} 680 2110 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 680 2080 0 1 {name=l216 lab=vss}
T {delay stage 3} 800 2070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2080 0 0 {name=NK4p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 2050 0 1 {name=l217 lab=k4}
C {lab_pin.sym} 1200 2080 0 0 {name=l218 lab=k3}
C {lab_pin.sym} 1240 2110 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1240 2080 0 1 {name=l220 lab=vdd}
T {delay stage 4} 1360 2070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2080 0 0 {name=NK4n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 2050 0 1 {name=l221 lab=k4}
C {lab_pin.sym} 1760 2080 0 0 {name=l222 lab=k3}
C {lab_pin.sym} 1800 2110 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1800 2080 0 1 {name=l224 lab=vss}
T {delay stage 4} 1920 2070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2240 0 0 {name=NK5a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 2210 0 1 {name=l225 lab=k5}
C {lab_pin.sym} 80 2240 0 0 {name=l226 lab=k4}
C {lab_pin.sym} 120 2270 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 120 2240 0 1 {name=l228 lab=vdd}
T {k5 = nand(rsdel, rst): high (reset) when rs fell or rst is low} 240 2230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 2240 0 0 {name=NK5b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 2210 0 1 {name=l229 lab=k5}
C {lab_pin.sym} 640 2240 0 0 {name=l230 lab=rst}
C {lab_pin.sym} 680 2270 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 680 2240 0 1 {name=l232 lab=vdd}
T {rst low forces the reset} 800 2230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 2240 0 0 {name=NK5c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 2210 0 1 {name=l233 lab=k5}
C {lab_pin.sym} 1200 2240 0 0 {name=l234 lab=k4}
C {lab_pin.sym} 1240 2270 0 1 {name=l235 lab=sk5}
C {lab_pin.sym} 1240 2240 0 1 {name=l236 lab=vss}
T {stack of two} 1360 2230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2240 0 0 {name=NK5d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 2210 0 1 {name=l237 lab=sk5}
C {lab_pin.sym} 1760 2240 0 0 {name=l238 lab=rst}
C {lab_pin.sym} 1800 2270 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1800 2240 0 1 {name=l240 lab=vss}
T {stack of two} 1920 2230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2400 0 0 {name=NK6p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 2370 0 1 {name=l241 lab=rd}
C {lab_pin.sym} 80 2400 0 0 {name=l242 lab=k5}
C {lab_pin.sym} 120 2430 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 120 2400 0 1 {name=l244 lab=vdd}
T {rd driver: drives 6 gates on both sides, 4 fins} 240 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2400 0 0 {name=NK6n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 2370 0 1 {name=l245 lab=rd}
C {lab_pin.sym} 640 2400 0 0 {name=l246 lab=k5}
C {lab_pin.sym} 680 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 680 2400 0 1 {name=l248 lab=vss}
T {rd driver} 800 2390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2400 0 0 {name=NOU1p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 2370 0 1 {name=l249 lab=a1u}
C {lab_pin.sym} 1200 2400 0 0 {name=l250 lab=ub}
C {lab_pin.sym} 1240 2430 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1240 2400 0 1 {name=l252 lab=vdd}
T {first output inverter: drives the gate and the upb inverter} 1360 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2400 0 0 {name=NOU1n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 2370 0 1 {name=l253 lab=a1u}
C {lab_pin.sym} 1760 2400 0 0 {name=l254 lab=ub}
C {lab_pin.sym} 1800 2430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1800 2400 0 1 {name=l256 lab=vss}
T {as the pmos} 1920 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2560 0 0 {name=NOU2n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 2530 0 1 {name=l257 lab=a1u}
C {lab_pin.sym} 80 2560 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 120 2590 0 1 {name=l259 lab=up}
C {lab_pin.sym} 120 2560 0 1 {name=l260 lab=vss}
T {always-on transmission gate: the delay of one inverter, so up and upb cross together} 240 2550 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 2560 0 0 {name=NOU2p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 2530 0 1 {name=l261 lab=a1u}
C {lab_pin.sym} 640 2560 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 680 2590 0 1 {name=l263 lab=up}
C {lab_pin.sym} 680 2560 0 1 {name=l264 lab=vdd}
T {pmos half of the always-on gate} 800 2550 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2560 0 0 {name=NOU3p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 2530 0 1 {name=l265 lab=upb}
C {lab_pin.sym} 1200 2560 0 0 {name=l266 lab=a1u}
C {lab_pin.sym} 1240 2590 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1240 2560 0 1 {name=l268 lab=vdd}
T {upb inverter: 3 fins, about the drive of the gate beside it} 1360 2550 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2560 0 0 {name=NOU3n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 2530 0 1 {name=l269 lab=upb}
C {lab_pin.sym} 1760 2560 0 0 {name=l270 lab=a1u}
C {lab_pin.sym} 1800 2590 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1800 2560 0 1 {name=l272 lab=vss}
T {as the pmos} 1920 2550 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2720 0 0 {name=NOD1p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 2690 0 1 {name=l273 lab=a1d}
C {lab_pin.sym} 80 2720 0 0 {name=l274 lab=db}
C {lab_pin.sym} 120 2750 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 120 2720 0 1 {name=l276 lab=vdd}
T {as NOU1p} 240 2710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2720 0 0 {name=NOD1n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 2690 0 1 {name=l277 lab=a1d}
C {lab_pin.sym} 640 2720 0 0 {name=l278 lab=db}
C {lab_pin.sym} 680 2750 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 680 2720 0 1 {name=l280 lab=vss}
T {as NOU1n} 800 2710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 2720 0 0 {name=NOD2n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 2690 0 1 {name=l281 lab=a1d}
C {lab_pin.sym} 1200 2720 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1240 2750 0 1 {name=l283 lab=dn}
C {lab_pin.sym} 1240 2720 0 1 {name=l284 lab=vss}
T {as NOU2n} 1360 2710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 2720 0 0 {name=NOD2p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 2690 0 1 {name=l285 lab=a1d}
C {lab_pin.sym} 1760 2720 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 1800 2750 0 1 {name=l287 lab=dn}
C {lab_pin.sym} 1800 2720 0 1 {name=l288 lab=vdd}
T {as NOU2p} 1920 2710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2880 0 0 {name=NOD3p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 2850 0 1 {name=l289 lab=dnb}
C {lab_pin.sym} 80 2880 0 0 {name=l290 lab=a1d}
C {lab_pin.sym} 120 2910 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 120 2880 0 1 {name=l292 lab=vdd}
T {as NOU3p} 240 2870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2880 0 0 {name=NOD3n model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 2850 0 1 {name=l293 lab=dnb}
C {lab_pin.sym} 640 2880 0 0 {name=l294 lab=a1d}
C {lab_pin.sym} 680 2910 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 680 2880 0 1 {name=l296 lab=vss}
T {as NOU3n} 800 2870 0 0 0.15 0.15 {}
C {capa.sym} 1220 2880 0 0 {name=Cw_rr value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2850 0 1 {name=l297 lab=rr}
C {lab_pin.sym} 1220 2910 0 1 {name=l298 lab=vss}
T {wire} 1360 2870 0 0 0.15 0.15 {}
C {capa.sym} 1780 2880 0 0 {name=Cw_vv value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2850 0 1 {name=l299 lab=vv}
C {lab_pin.sym} 1780 2910 0 1 {name=l300 lab=vss}
T {wire} 1920 2870 0 0 0.15 0.15 {}
C {capa.sym} 100 3040 0 0 {name=Cw_g1u value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3010 0 1 {name=l301 lab=g1u}
C {lab_pin.sym} 100 3070 0 1 {name=l302 lab=vss}
T {wire} 240 3030 0 0 0.15 0.15 {}
C {capa.sym} 660 3040 0 0 {name=Cw_g2u value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3010 0 1 {name=l303 lab=g2u}
C {lab_pin.sym} 660 3070 0 1 {name=l304 lab=vss}
T {wire} 800 3030 0 0 0.15 0.15 {}
C {capa.sym} 1220 3040 0 0 {name=Cw_g3u value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3010 0 1 {name=l305 lab=g3u}
C {lab_pin.sym} 1220 3070 0 1 {name=l306 lab=vss}
T {wire} 1360 3030 0 0 0.15 0.15 {}
C {capa.sym} 1780 3040 0 0 {name=Cw_ub value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3010 0 1 {name=l307 lab=ub}
C {lab_pin.sym} 1780 3070 0 1 {name=l308 lab=vss}
T {wire} 1920 3030 0 0 0.15 0.15 {}
C {capa.sym} 100 3200 0 0 {name=Cw_su1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3170 0 1 {name=l309 lab=su1}
C {lab_pin.sym} 100 3230 0 1 {name=l310 lab=vss}
T {wire} 240 3190 0 0 0.15 0.15 {}
C {capa.sym} 660 3200 0 0 {name=Cw_su2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3170 0 1 {name=l311 lab=su2}
C {lab_pin.sym} 660 3230 0 1 {name=l312 lab=vss}
T {wire} 800 3190 0 0 0.15 0.15 {}
C {capa.sym} 1220 3200 0 0 {name=Cw_su3 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3170 0 1 {name=l313 lab=su3}
C {lab_pin.sym} 1220 3230 0 1 {name=l314 lab=vss}
T {wire} 1360 3190 0 0 0.15 0.15 {}
C {capa.sym} 1780 3200 0 0 {name=Cw_su4 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3170 0 1 {name=l315 lab=su4}
C {lab_pin.sym} 1780 3230 0 1 {name=l316 lab=vss}
T {wire} 1920 3190 0 0 0.15 0.15 {}
C {capa.sym} 100 3360 0 0 {name=Cw_su5 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3330 0 1 {name=l317 lab=su5}
C {lab_pin.sym} 100 3390 0 1 {name=l318 lab=vss}
T {wire} 240 3350 0 0 0.15 0.15 {}
C {capa.sym} 660 3360 0 0 {name=Cw_g1d value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3330 0 1 {name=l319 lab=g1d}
C {lab_pin.sym} 660 3390 0 1 {name=l320 lab=vss}
T {wire} 800 3350 0 0 0.15 0.15 {}
C {capa.sym} 1220 3360 0 0 {name=Cw_g2d value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3330 0 1 {name=l321 lab=g2d}
C {lab_pin.sym} 1220 3390 0 1 {name=l322 lab=vss}
T {wire} 1360 3350 0 0 0.15 0.15 {}
C {capa.sym} 1780 3360 0 0 {name=Cw_g3d value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3330 0 1 {name=l323 lab=g3d}
C {lab_pin.sym} 1780 3390 0 1 {name=l324 lab=vss}
T {wire} 1920 3350 0 0 0.15 0.15 {}
C {capa.sym} 100 3520 0 0 {name=Cw_db value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3490 0 1 {name=l325 lab=db}
C {lab_pin.sym} 100 3550 0 1 {name=l326 lab=vss}
T {wire} 240 3510 0 0 0.15 0.15 {}
C {capa.sym} 660 3520 0 0 {name=Cw_sd1 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3490 0 1 {name=l327 lab=sd1}
C {lab_pin.sym} 660 3550 0 1 {name=l328 lab=vss}
T {wire} 800 3510 0 0 0.15 0.15 {}
C {capa.sym} 1220 3520 0 0 {name=Cw_sd2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3490 0 1 {name=l329 lab=sd2}
C {lab_pin.sym} 1220 3550 0 1 {name=l330 lab=vss}
T {wire} 1360 3510 0 0 0.15 0.15 {}
C {capa.sym} 1780 3520 0 0 {name=Cw_sd3 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3490 0 1 {name=l331 lab=sd3}
C {lab_pin.sym} 1780 3550 0 1 {name=l332 lab=vss}
T {wire} 1920 3510 0 0 0.15 0.15 {}
C {capa.sym} 100 3680 0 0 {name=Cw_sd4 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3650 0 1 {name=l333 lab=sd4}
C {lab_pin.sym} 100 3710 0 1 {name=l334 lab=vss}
T {wire} 240 3670 0 0 0.15 0.15 {}
C {capa.sym} 660 3680 0 0 {name=Cw_sd5 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3650 0 1 {name=l335 lab=sd5}
C {lab_pin.sym} 660 3710 0 1 {name=l336 lab=vss}
T {wire} 800 3670 0 0 0.15 0.15 {}
C {capa.sym} 1220 3680 0 0 {name=Cw_rs value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3650 0 1 {name=l337 lab=rs}
C {lab_pin.sym} 1220 3710 0 1 {name=l338 lab=vss}
T {wire} 1360 3670 0 0 0.15 0.15 {}
C {capa.sym} 1780 3680 0 0 {name=Cw_ss1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3650 0 1 {name=l339 lab=ss1}
C {lab_pin.sym} 1780 3710 0 1 {name=l340 lab=vss}
T {wire} 1920 3670 0 0 0.15 0.15 {}
C {capa.sym} 100 3840 0 0 {name=Cw_ss2 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3810 0 1 {name=l341 lab=ss2}
C {lab_pin.sym} 100 3870 0 1 {name=l342 lab=vss}
T {wire} 240 3830 0 0 0.15 0.15 {}
C {capa.sym} 660 3840 0 0 {name=Cw_ss3 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3810 0 1 {name=l343 lab=ss3}
C {lab_pin.sym} 660 3870 0 1 {name=l344 lab=vss}
T {wire} 800 3830 0 0 0.15 0.15 {}
C {capa.sym} 1220 3840 0 0 {name=Cw_k1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3810 0 1 {name=l345 lab=k1}
C {lab_pin.sym} 1220 3870 0 1 {name=l346 lab=vss}
T {wire} 1360 3830 0 0 0.15 0.15 {}
C {capa.sym} 1780 3840 0 0 {name=Cw_k2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3810 0 1 {name=l347 lab=k2}
C {lab_pin.sym} 1780 3870 0 1 {name=l348 lab=vss}
T {wire} 1920 3830 0 0 0.15 0.15 {}
C {capa.sym} 100 4000 0 0 {name=Cw_k3 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3970 0 1 {name=l349 lab=k3}
C {lab_pin.sym} 100 4030 0 1 {name=l350 lab=vss}
T {wire} 240 3990 0 0 0.15 0.15 {}
C {capa.sym} 660 4000 0 0 {name=Cw_k4 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3970 0 1 {name=l351 lab=k4}
C {lab_pin.sym} 660 4030 0 1 {name=l352 lab=vss}
T {wire} 800 3990 0 0 0.15 0.15 {}
C {capa.sym} 1220 4000 0 0 {name=Cw_k5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3970 0 1 {name=l353 lab=k5}
C {lab_pin.sym} 1220 4030 0 1 {name=l354 lab=vss}
T {wire} 1360 3990 0 0 0.15 0.15 {}
C {capa.sym} 1780 4000 0 0 {name=Cw_sk5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3970 0 1 {name=l355 lab=sk5}
C {lab_pin.sym} 1780 4030 0 1 {name=l356 lab=vss}
T {wire} 1920 3990 0 0 0.15 0.15 {}
C {capa.sym} 100 4160 0 0 {name=Cw_rd value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4130 0 1 {name=l357 lab=rd}
C {lab_pin.sym} 100 4190 0 1 {name=l358 lab=vss}
T {wire} 240 4150 0 0 0.15 0.15 {}
C {capa.sym} 660 4160 0 0 {name=Cw_a1u value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4130 0 1 {name=l359 lab=a1u}
C {lab_pin.sym} 660 4190 0 1 {name=l360 lab=vss}
T {wire} 800 4150 0 0 0.15 0.15 {}
C {capa.sym} 1220 4160 0 0 {name=Cw_a1d value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4130 0 1 {name=l361 lab=a1d}
C {lab_pin.sym} 1220 4190 0 1 {name=l362 lab=vss}
T {wire} 1360 4150 0 0 0.15 0.15 {}
