v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presc23: TSPC divide-by-2/3 prescaler. mc high: divide by 3; mc low: divide by 2.} 0 -360 0 0 0.3 0.3 {}
T {FF1 (state Q1) takes D1 = NOR(Q1, Q2); FF2 (state Q2) takes D2 = Q1 AND mc. mc low: Q2 = 0 and FF1 toggles} 0 -320 0 0 0.3 0.3 {}
T {(/2); mc high: (Q1,Q2) = 00 -> 10 -> 01 -> 00 (/3). mc is read only by FF2, at the ck edge that ends Q1's high} 0 -280 0 0 0.3 0.3 {}
T {cycle, which is the edge where out rises: the swallow counter, clocked by out rising, then has a whole} 0 -240 0 0 0.3 0.3 {}
T {prescaler cycle to settle mc. out = not Q1, buffered (out rises when Q1 falls).} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 40 0 0 {name=p2 lab=mc}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=N1a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=f1x}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {stage-1 clock pmos next to a1, so f1x cannot share charge into a1 while ck is high; 4 fins: a1 rises within half a 6 GHz cycle} 240 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 0 0 0 {name=N1b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=f1x}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=q1b}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vdd}
T {a1 pull-up when q1b low, parallel pair (Q1 or Q2)} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=N1c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=f1x}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=q2b}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {a1 pull-up when q2b low} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=N1d model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=q1b}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=f1y}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {a1 pull-down needs q1b and q2b high (D1 = 1): series pair} 1920 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 160 0 0 {name=N1e model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=f1y}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=q2b}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vss}
T {series pull-down, second of the pair} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 160 0 0 {name=N1f model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=b1}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vdd}
T {precharge of b1, ck low} 800 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 160 0 0 {name=N1g model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=f1z}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vss}
T {evaluate: a1 high discharges b1; 3 fins, the stage sets the maximum toggle rate} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=N1h model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=f1z}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {evaluate clock foot} 1920 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 320 0 0 {name=N1i model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=q1b}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vdd}
T {q1b pull-up; drives 2 stage-1 gates, the out buffer and the q1 inverter} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=N1j model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=q1b}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=f1w}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {q1b pull-down clock device next to q1b, so f1w cannot pull q1b down while ck is low} 800 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 320 0 0 {name=N1k model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=f1w}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vss}
T {q1b pull-down data device} 1360 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 320 0 0 {name=N2a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=a2}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=f2x}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vdd}
T {stage-1 clock pmos next to a2, as FF1} 1920 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 480 0 0 {name=N2b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 450 0 1 {name=l49 lab=f2x}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 120 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 480 0 1 {name=l52 lab=vdd}
T {a2 pull-up when q1 low} 240 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 480 0 0 {name=N2c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 450 0 1 {name=l53 lab=f2x}
C {lab_pin.sym} 640 480 0 0 {name=l54 lab=mc}
C {lab_pin.sym} 680 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 680 480 0 1 {name=l56 lab=vdd}
T {a2 pull-up when mc low (divide by 2: Q2 stays 0)} 800 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 480 0 0 {name=N2d model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 450 0 1 {name=l57 lab=a2}
C {lab_pin.sym} 1200 480 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1240 510 0 1 {name=l59 lab=f2y}
C {lab_pin.sym} 1240 480 0 1 {name=l60 lab=vss}
T {a2 pull-down needs q1 and mc: series pair} 1360 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 480 0 0 {name=N2e model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 450 0 1 {name=l61 lab=f2y}
C {lab_pin.sym} 1760 480 0 0 {name=l62 lab=mc}
C {lab_pin.sym} 1800 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l64 lab=vss}
T {series pull-down, mc} 1920 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 640 0 0 {name=N2f model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 610 0 1 {name=l65 lab=b2}
C {lab_pin.sym} 80 640 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 120 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 640 0 1 {name=l68 lab=vdd}
T {precharge of b2} 240 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 640 0 0 {name=N2g model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=f2z}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vss}
T {evaluate, as FF1} 800 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 640 0 0 {name=N2h model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 610 0 1 {name=l73 lab=f2z}
C {lab_pin.sym} 1200 640 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1240 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1240 640 0 1 {name=l76 lab=vss}
T {evaluate clock foot} 1360 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 640 0 0 {name=N2i model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 610 0 1 {name=l77 lab=q2b}
C {lab_pin.sym} 1760 640 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 1800 670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1800 640 0 1 {name=l80 lab=vdd}
T {q2b pull-up; drives 2 gates of FF1 stage 1 only} 1920 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 800 0 0 {name=N2j model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 770 0 1 {name=l81 lab=q2b}
C {lab_pin.sym} 80 800 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 120 830 0 1 {name=l83 lab=f2w}
C {lab_pin.sym} 120 800 0 1 {name=l84 lab=vss}
T {q2b pull-down clock device next to q2b} 240 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 800 0 0 {name=N2k model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 770 0 1 {name=l85 lab=f2w}
C {lab_pin.sym} 640 800 0 0 {name=l86 lab=b2}
C {lab_pin.sym} 680 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l88 lab=vss}
T {q2b pull-down data device} 800 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 800 0 0 {name=N3n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 770 0 1 {name=l89 lab=q1}
C {lab_pin.sym} 1200 800 0 0 {name=l90 lab=q1b}
C {lab_pin.sym} 1240 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1240 800 0 1 {name=l92 lab=vss}
T {q1 = Q1 for FF2's input: minimum, it has a whole ck cycle} 1360 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 800 0 0 {name=N3p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 770 0 1 {name=l93 lab=q1}
C {lab_pin.sym} 1760 800 0 0 {name=l94 lab=q1b}
C {lab_pin.sym} 1800 830 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1800 800 0 1 {name=l96 lab=vdd}
T {q1 = Q1 for FF2's input: minimum, it has a whole ck cycle} 1920 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 960 0 0 {name=N4n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 930 0 1 {name=l97 lab=o1}
C {lab_pin.sym} 80 960 0 0 {name=l98 lab=q1b}
C {lab_pin.sym} 120 990 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l100 lab=vss}
T {first output inverter, minimum so q1b stays light} 240 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 960 0 0 {name=N4p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 930 0 1 {name=l101 lab=o1}
C {lab_pin.sym} 640 960 0 0 {name=l102 lab=q1b}
C {lab_pin.sym} 680 990 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 680 960 0 1 {name=l104 lab=vdd}
T {first output inverter, minimum so q1b stays light} 800 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 960 0 0 {name=N5n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 930 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1200 960 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 1240 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1240 960 0 1 {name=l108 lab=vss}
T {output driver: swallow clock buffer, fcount gate and wire, about 4 fF} 1360 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 960 0 0 {name=N5p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1800 930 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1760 960 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 1800 990 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1800 960 0 1 {name=l112 lab=vdd}
T {output driver: swallow clock buffer, fcount gate and wire, about 4 fF} 1920 950 0 0 0.15 0.15 {}
C {capa.sym} 100 1120 0 0 {name=Cw_a1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1090 0 1 {name=l113 lab=a1}
C {lab_pin.sym} 100 1150 0 1 {name=l114 lab=vss}
T {wire load of local net a1} 240 1110 0 0 0.15 0.15 {}
C {capa.sym} 660 1120 0 0 {name=Cw_a2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1090 0 1 {name=l115 lab=a2}
C {lab_pin.sym} 660 1150 0 1 {name=l116 lab=vss}
T {wire load of local net a2} 800 1110 0 0 0.15 0.15 {}
C {capa.sym} 1220 1120 0 0 {name=Cw_b1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1090 0 1 {name=l117 lab=b1}
C {lab_pin.sym} 1220 1150 0 1 {name=l118 lab=vss}
T {wire load of local net b1} 1360 1110 0 0 0.15 0.15 {}
C {capa.sym} 1780 1120 0 0 {name=Cw_b2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1090 0 1 {name=l119 lab=b2}
C {lab_pin.sym} 1780 1150 0 1 {name=l120 lab=vss}
T {wire load of local net b2} 1920 1110 0 0 0.15 0.15 {}
C {capa.sym} 100 1280 0 0 {name=Cw_f1w value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1250 0 1 {name=l121 lab=f1w}
C {lab_pin.sym} 100 1310 0 1 {name=l122 lab=vss}
T {wire load of local net f1w} 240 1270 0 0 0.15 0.15 {}
C {capa.sym} 660 1280 0 0 {name=Cw_f1x value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1250 0 1 {name=l123 lab=f1x}
C {lab_pin.sym} 660 1310 0 1 {name=l124 lab=vss}
T {wire load of local net f1x} 800 1270 0 0 0.15 0.15 {}
C {capa.sym} 1220 1280 0 0 {name=Cw_f1y value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1250 0 1 {name=l125 lab=f1y}
C {lab_pin.sym} 1220 1310 0 1 {name=l126 lab=vss}
T {wire load of local net f1y} 1360 1270 0 0 0.15 0.15 {}
C {capa.sym} 1780 1280 0 0 {name=Cw_f1z value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1250 0 1 {name=l127 lab=f1z}
C {lab_pin.sym} 1780 1310 0 1 {name=l128 lab=vss}
T {wire load of local net f1z} 1920 1270 0 0 0.15 0.15 {}
C {capa.sym} 100 1440 0 0 {name=Cw_f2w value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1410 0 1 {name=l129 lab=f2w}
C {lab_pin.sym} 100 1470 0 1 {name=l130 lab=vss}
T {wire load of local net f2w} 240 1430 0 0 0.15 0.15 {}
C {capa.sym} 660 1440 0 0 {name=Cw_f2x value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1410 0 1 {name=l131 lab=f2x}
C {lab_pin.sym} 660 1470 0 1 {name=l132 lab=vss}
T {wire load of local net f2x} 800 1430 0 0 0.15 0.15 {}
C {capa.sym} 1220 1440 0 0 {name=Cw_f2y value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1410 0 1 {name=l133 lab=f2y}
C {lab_pin.sym} 1220 1470 0 1 {name=l134 lab=vss}
T {wire load of local net f2y} 1360 1430 0 0 0.15 0.15 {}
C {capa.sym} 1780 1440 0 0 {name=Cw_f2z value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1410 0 1 {name=l135 lab=f2z}
C {lab_pin.sym} 1780 1470 0 1 {name=l136 lab=vss}
T {wire load of local net f2z} 1920 1430 0 0 0.15 0.15 {}
C {capa.sym} 100 1600 0 0 {name=Cw_o1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1570 0 1 {name=l137 lab=o1}
C {lab_pin.sym} 100 1630 0 1 {name=l138 lab=vss}
T {wire load of local net o1} 240 1590 0 0 0.15 0.15 {}
C {capa.sym} 660 1600 0 0 {name=Cw_q1 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1570 0 1 {name=l139 lab=q1}
C {lab_pin.sym} 660 1630 0 1 {name=l140 lab=vss}
T {wire load of local net q1} 800 1590 0 0 0.15 0.15 {}
C {capa.sym} 1220 1600 0 0 {name=Cw_q1b value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l141 lab=q1b}
C {lab_pin.sym} 1220 1630 0 1 {name=l142 lab=vss}
T {wire load of local net q1b} 1360 1590 0 0 0.15 0.15 {}
C {capa.sym} 1780 1600 0 0 {name=Cw_q2b value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1570 0 1 {name=l143 lab=q2b}
C {lab_pin.sym} 1780 1630 0 1 {name=l144 lab=vss}
T {wire load of local net q2b} 1920 1590 0 0 0.15 0.15 {}
