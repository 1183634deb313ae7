v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT bias: constant-gm (beta-multiplier) core with start-up, the pump reference I_u = V_ref / R_ref and the taps.} 0 -360 0 0 0.3 0.3 {}
T {Taps vhi / vmid / vlo: a ratio of ideal resistors from vdd (5/7, 1/2, 2/7 of vdd: 0.50 / 0.35 / 0.20 V at 0.7 V);} 0 -320 0 0 0.3 0.3 {}
T {they track vdd. V_ref = vlo, forced across R_ref = 4 R1 (same ideal kind as the filter's R1) by a PMOS-input OTA:} 0 -280 0 0 0.3 0.3 {}
T {I_u = vlo / R_ref = 60 uA at 0.7 V, so Icp R1 = (10 + pump) vlo / 4 follows vdd only (+-5 %).} 0 -240 0 0 0.3 0.3 {}
T {The core (20 uA) biases the OTA and sinks ib_misc. ib_ring is 2 I_u (120 uA), made by Nrr and R_rr at vr's} 0 -200 0 0 0.3 0.3 {}
T {level, so the ring's current follows vdd and R only, not the core's mu R^2. en low: all off, taps at 0.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {iopin.sym} -200 120 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ib_ring}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ib_misc}
C {opin.sym} -200 240 0 0 {name=p7 lab=vmid}
C {opin.sym} -200 280 0 0 {name=p8 lab=vlo}
C {opin.sym} -200 320 0 0 {name=p9 lab=vhi}
C {asap7/pfet.sym} 100 0 0 0 {name=Nei1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {en inverter} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Nei2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {en inverter} 800 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 0 0 0 {name=Nc1 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=vgn}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vss}
T {core diode} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Nc2 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=vgp}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {K = 4} 1920 -10 0 0 0.15 0.15 {}
C {res.sym} 100 160 0 0 {name=Rs value="\{3.6k*rspread\}" m=1}
C {lab_pin.sym} 100 130 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 100 190 0 1 {name=l18 lab=vss}
T {sets the core current, 20 uA} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 160 0 0 {name=Npc1 model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 680 130 0 1 {name=l19 lab=vgn}
C {lab_pin.sym} 640 160 0 0 {name=l20 lab=vgp}
C {lab_pin.sym} 680 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 160 0 1 {name=l22 lab=vdd}
T {PMOS mirror 1:1} 800 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 160 0 0 {name=Npc2 model=pmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1240 130 0 1 {name=l23 lab=vgp}
C {lab_pin.sym} 1200 160 0 0 {name=l24 lab=vgp}
C {lab_pin.sym} 1240 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1240 160 0 1 {name=l26 lab=vdd}
T {PMOS diode} 1360 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 160 0 0 {name=Nsp model=pmos_lvt l=84n nfin=1}
C {lab_pin.sym} 1800 130 0 1 {name=l27 lab=st}
C {lab_pin.sym} 1760 160 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1800 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1800 160 0 1 {name=l30 lab=vdd}
T {weak pull-up, ~1 uA} 1920 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 320 0 0 {name=Nsn model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 120 290 0 1 {name=l31 lab=st}
C {lab_pin.sym} 80 320 0 0 {name=l32 lab=vgn}
C {lab_pin.sym} 120 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l34 lab=vss}
T {core running: st under 60 mV, so Nsk is off at every corner} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=Nsk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 290 0 1 {name=l35 lab=vgp}
C {lab_pin.sym} 640 320 0 0 {name=l36 lab=st}
C {lab_pin.sym} 680 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l38 lab=vss}
T {kick: draws current through the PMOS diode} 800 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 0 0 {name=Nen1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 290 0 1 {name=l39 lab=vgp}
C {lab_pin.sym} 1200 320 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1240 350 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l42 lab=vdd}
T {en low: PMOS gates to vdd} 1360 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 320 0 0 {name=Nen2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 290 0 1 {name=l43 lab=vgn}
C {lab_pin.sym} 1760 320 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1800 350 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1800 320 0 1 {name=l46 lab=vss}
T {en low: NMOS gates to vss} 1920 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 480 0 0 {name=Nen3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 450 0 1 {name=l47 lab=st}
C {lab_pin.sym} 80 480 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l50 lab=vss}
T {en low: no kick} 240 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 480 0 0 {name=Nrr[1:8] model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 680 450 0 1 {name=l51 lab=ib_ring}
C {lab_pin.sym} 640 480 0 0 {name=l52 lab=o}
C {lab_pin.sym} 680 510 0 1 {name=l53 lab=vr2}
C {lab_pin.sym} 680 480 0 1 {name=l54 lab=vss}
T {twice Nvi: vr2 = vr, so ib_ring = vlo / R_rr = 2 I_u (the ring's reference)} 800 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 480 0 0 {name=Nom model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1240 450 0 1 {name=l55 lab=ib_misc}
C {lab_pin.sym} 1200 480 0 0 {name=l56 lab=vgn}
C {lab_pin.sym} 1240 510 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l58 lab=vss}
T {sinks 20 uA (spare)} 1360 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 480 0 0 {name=Nsd model=pmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1800 450 0 1 {name=l59 lab=dt}
C {lab_pin.sym} 1760 480 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1800 510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1800 480 0 1 {name=l62 lab=vdd}
T {divider switch, < 0.7 % drop at the taps' 20 uA} 1920 470 0 0 0.15 0.15 {}
C {res.sym} 100 640 0 0 {name=Rt1 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 100 610 0 1 {name=l63 lab=dt}
C {lab_pin.sym} 100 670 0 1 {name=l64 lab=vhi}
T {vdd - vhi = 2/7} 240 630 0 0 0.15 0.15 {}
C {res.sym} 660 640 0 0 {name=Rt2 value="\{7.5k*rspread\}" m=1}
C {lab_pin.sym} 660 610 0 1 {name=l65 lab=vhi}
C {lab_pin.sym} 660 670 0 1 {name=l66 lab=vmid}
T {vhi - vmid = 1.5/7} 800 630 0 0 0.15 0.15 {}
C {res.sym} 1220 640 0 0 {name=Rt3 value="\{7.5k*rspread\}" m=1}
C {lab_pin.sym} 1220 610 0 1 {name=l67 lab=vmid}
C {lab_pin.sym} 1220 670 0 1 {name=l68 lab=vlo}
T {vmid - vlo = 1.5/7} 1360 630 0 0 0.15 0.15 {}
C {res.sym} 1780 640 0 0 {name=Rt4 value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 1780 610 0 1 {name=l69 lab=vlo}
C {lab_pin.sym} 1780 670 0 1 {name=l70 lab=vss}
T {vlo = 2/7 vdd} 1920 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 800 0 0 {name=Nfs1 model=pmos_lvt l=42n nfin=6}
C {lab_pin.sym} 120 770 0 1 {name=l71 lab=f1}
C {lab_pin.sym} 80 800 0 0 {name=l72 lab=vgp}
C {lab_pin.sym} 120 830 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 120 800 0 1 {name=l74 lab=vdd}
T {10 uA follower load} 240 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 800 0 0 {name=Nf1[1:4] model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 680 770 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l76 lab=vlo}
C {lab_pin.sym} 680 830 0 1 {name=l77 lab=f1}
C {lab_pin.sym} 680 800 0 1 {name=l78 lab=vdd}
T {follower: f1 = vlo + Vsg} 800 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 800 0 0 {name=Nfs2 model=pmos_lvt l=42n nfin=6}
C {lab_pin.sym} 1240 770 0 1 {name=l79 lab=f2}
C {lab_pin.sym} 1200 800 0 0 {name=l80 lab=vgp}
C {lab_pin.sym} 1240 830 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1240 800 0 1 {name=l82 lab=vdd}
T {10 uA, matched} 1360 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 800 0 0 {name=Nf2[1:4] model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1800 770 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1760 800 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 1800 830 0 1 {name=l85 lab=f2}
C {lab_pin.sym} 1800 800 0 1 {name=l86 lab=vdd}
T {follower: f2 = vr + Vsg} 1920 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 960 0 0 {name=Na[1:4] model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 120 930 0 1 {name=l87 lab=a}
C {lab_pin.sym} 80 960 0 0 {name=l88 lab=f1}
C {lab_pin.sym} 120 990 0 1 {name=l89 lab=t}
C {lab_pin.sym} 120 960 0 1 {name=l90 lab=vss}
T {NMOS pair, mirror side (non-inverting); the OTA's devices are four copies each, since its offset moves vr} 240 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 960 0 0 {name=Nb[1:4] model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 680 930 0 1 {name=l91 lab=o}
C {lab_pin.sym} 640 960 0 0 {name=l92 lab=f2}
C {lab_pin.sym} 680 990 0 1 {name=l93 lab=t}
C {lab_pin.sym} 680 960 0 1 {name=l94 lab=vss}
T {NMOS pair, output side: o falls as vr rises} 800 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 960 0 0 {name=Nt model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1240 930 0 1 {name=l95 lab=t}
C {lab_pin.sym} 1200 960 0 0 {name=l96 lab=vgn}
C {lab_pin.sym} 1240 990 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1240 960 0 1 {name=l98 lab=vss}
T {20 uA tail from the core} 1360 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 960 0 0 {name=Nla[1:4] model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1800 930 0 1 {name=l99 lab=a}
C {lab_pin.sym} 1760 960 0 0 {name=l100 lab=a}
C {lab_pin.sym} 1800 990 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1800 960 0 1 {name=l102 lab=vdd}
T {mirror} 1920 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1120 0 0 {name=Nlb[1:4] model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 120 1090 0 1 {name=l103 lab=o}
C {lab_pin.sym} 80 1120 0 0 {name=l104 lab=a}
C {lab_pin.sym} 120 1150 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 120 1120 0 1 {name=l106 lab=vdd}
T {mirror out} 240 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1120 0 0 {name=Nvi[1:8] model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 680 1090 0 1 {name=l107 lab=iref}
C {lab_pin.sym} 640 1120 0 0 {name=l108 lab=o}
C {lab_pin.sym} 680 1150 0 1 {name=l109 lab=vr}
C {lab_pin.sym} 680 1120 0 1 {name=l110 lab=vss}
T {sinks I_u from the pump's iref; low Vgs leaves it 0.2 V of Vds; eight copies, as Nrr} 800 1110 0 0 0.15 0.15 {}
C {res.sym} 1220 1120 0 0 {name=Rref value="\{3320*rspread\}" m=1}
C {lab_pin.sym} 1220 1090 0 1 {name=l111 lab=vr}
C {lab_pin.sym} 1220 1150 0 1 {name=l112 lab=vss}
T {R_ref = 4 R1: I_u = vlo / R_ref = 60 uA; Co filters the taps' and the OTA's noise on o; 5 pF would slew past the 64-cycle settle} 1360 1110 0 0 0.15 0.15 {}
C {capa.sym} 1780 1120 0 0 {name=Co value="\{2p*cspread\}" m=1}
C {lab_pin.sym} 1780 1090 0 1 {name=l113 lab=o}
C {lab_pin.sym} 1780 1150 0 1 {name=l114 lab=vss}
T {dominant pole of the V/I loop} 1920 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1280 0 0 {name=Nen4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1250 0 1 {name=l115 lab=o}
C {lab_pin.sym} 80 1280 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 120 1310 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 120 1280 0 1 {name=l118 lab=vss}
T {en low: Nvi off} 240 1270 0 0 0.15 0.15 {}
C {capa.sym} 660 1280 0 0 {name=Cw_enb value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1250 0 1 {name=l119 lab=enb}
C {lab_pin.sym} 660 1310 0 1 {name=l120 lab=vss}
T {wire load of the net} 800 1270 0 0 0.15 0.15 {}
C {capa.sym} 1220 1280 0 0 {name=Cw_en value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1250 0 1 {name=l121 lab=en}
C {lab_pin.sym} 1220 1310 0 1 {name=l122 lab=vss}
T {wire load of the net} 1360 1270 0 0 0.15 0.15 {}
C {capa.sym} 1780 1280 0 0 {name=Cw_vgn value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1250 0 1 {name=l123 lab=vgn}
C {lab_pin.sym} 1780 1310 0 1 {name=l124 lab=vss}
T {wire load of the net} 1920 1270 0 0 0.15 0.15 {}
C {capa.sym} 100 1440 0 0 {name=Cw_vgp value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1410 0 1 {name=l125 lab=vgp}
C {lab_pin.sym} 100 1470 0 1 {name=l126 lab=vss}
T {wire load of the net} 240 1430 0 0 0.15 0.15 {}
C {capa.sym} 660 1440 0 0 {name=Cw_ns value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1410 0 1 {name=l127 lab=ns}
C {lab_pin.sym} 660 1470 0 1 {name=l128 lab=vss}
T {wire load of the net} 800 1430 0 0 0.15 0.15 {}
C {capa.sym} 1220 1440 0 0 {name=Cw_st value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1410 0 1 {name=l129 lab=st}
C {lab_pin.sym} 1220 1470 0 1 {name=l130 lab=vss}
T {wire load of the net} 1360 1430 0 0 0.15 0.15 {}
C {capa.sym} 1780 1440 0 0 {name=Cw_ib_ring value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1410 0 1 {name=l131 lab=ib_ring}
C {lab_pin.sym} 1780 1470 0 1 {name=l132 lab=vss}
T {wire load of the net} 1920 1430 0 0 0.15 0.15 {}
C {capa.sym} 100 1600 0 0 {name=Cw_ib_misc value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1570 0 1 {name=l133 lab=ib_misc}
C {lab_pin.sym} 100 1630 0 1 {name=l134 lab=vss}
T {wire load of the net} 240 1590 0 0 0.15 0.15 {}
C {capa.sym} 660 1600 0 0 {name=Cw_dt value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1570 0 1 {name=l135 lab=dt}
C {lab_pin.sym} 660 1630 0 1 {name=l136 lab=vss}
T {wire load of the net} 800 1590 0 0 0.15 0.15 {}
C {capa.sym} 1220 1600 0 0 {name=Cw_vhi value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l137 lab=vhi}
C {lab_pin.sym} 1220 1630 0 1 {name=l138 lab=vss}
T {wire load of the net} 1360 1590 0 0 0.15 0.15 {}
C {capa.sym} 1780 1600 0 0 {name=Cw_vmid value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1570 0 1 {name=l139 lab=vmid}
C {lab_pin.sym} 1780 1630 0 1 {name=l140 lab=vss}
T {wire load of the net} 1920 1590 0 0 0.15 0.15 {}
C {capa.sym} 100 1760 0 0 {name=Cw_vlo value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1730 0 1 {name=l141 lab=vlo}
C {lab_pin.sym} 100 1790 0 1 {name=l142 lab=vss}
T {wire load of the net} 240 1750 0 0 0.15 0.15 {}
C {capa.sym} 660 1760 0 0 {name=Cw_f1 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1730 0 1 {name=l143 lab=f1}
C {lab_pin.sym} 660 1790 0 1 {name=l144 lab=vss}
T {wire load of the net} 800 1750 0 0 0.15 0.15 {}
C {capa.sym} 1220 1760 0 0 {name=Cw_f2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1730 0 1 {name=l145 lab=f2}
C {lab_pin.sym} 1220 1790 0 1 {name=l146 lab=vss}
T {wire load of the net} 1360 1750 0 0 0.15 0.15 {}
C {capa.sym} 1780 1760 0 0 {name=Cw_vr value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1730 0 1 {name=l147 lab=vr}
C {lab_pin.sym} 1780 1790 0 1 {name=l148 lab=vss}
T {wire load of the net} 1920 1750 0 0 0.15 0.15 {}
C {capa.sym} 100 1920 0 0 {name=Cw_a value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1890 0 1 {name=l149 lab=a}
C {lab_pin.sym} 100 1950 0 1 {name=l150 lab=vss}
T {wire load of the net} 240 1910 0 0 0.15 0.15 {}
C {capa.sym} 660 1920 0 0 {name=Cw_t value="\{cwire\}" m=1}
C {lab_pin.sym} 660 1890 0 1 {name=l151 lab=t}
C {lab_pin.sym} 660 1950 0 1 {name=l152 lab=vss}
T {wire load of the net} 800 1910 0 0 0.15 0.15 {}
C {capa.sym} 1220 1920 0 0 {name=Cw_o value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 1890 0 1 {name=l153 lab=o}
C {lab_pin.sym} 1220 1950 0 1 {name=l154 lab=vss}
T {wire load of the net} 1360 1910 0 0 0.15 0.15 {}
C {capa.sym} 1780 1920 0 0 {name=Cw_iref value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 1890 0 1 {name=l155 lab=iref}
C {lab_pin.sym} 1780 1950 0 1 {name=l156 lab=vss}
T {wire load of the net} 1920 1910 0 0 0.15 0.15 {}
C {res.sym} 100 2080 0 0 {name=Rrr value="\{1660*rspread\}" m=1}
C {lab_pin.sym} 100 2050 0 1 {name=l157 lab=vr2}
C {lab_pin.sym} 100 2110 0 1 {name=l158 lab=vss}
T {R_rr = R_ref / 2: at 120 uA its noise is a sixth of its share at 20 uA} 240 2070 0 0 0.15 0.15 {}
C {capa.sym} 660 2080 0 0 {name=Cw_vr2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2050 0 1 {name=l159 lab=vr2}
C {lab_pin.sym} 660 2110 0 1 {name=l160 lab=vss}
T {wire load of the net} 800 2070 0 0 0.15 0.15 {}
