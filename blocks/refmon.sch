v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refmon: missing-edge monitor on ref (design review F5, F6). Two half-period timers: timer a is charged while ref} 0 -520 0 0 0.3 0.3 {}
T {is high and discharges while ref is low, timer b the opposite, so every ref edge restarts one of them. A timer} 0 -480 0 0 0.3 0.3 {}
T {node (ca, cb) is precharged to vdd by a 16-fin pmos and discharged by a 1-fin nmos with its gate at vdd, through} 0 -440 0 0 0.3 0.3 {}
T {a switch that is on only in the discharging half. Its capacitor is the channel of a large rvt MOS capacitor: the} 0 -400 0 0 0.3 0.3 {}
T {node falls slowly while the channel holds charge and collapses once it falls below the rvt threshold, so the} 0 -360 0 0 0.3 0.3 {}
T {timeout is the inversion charge over the discharge current. Both fall together at slow corners, which keeps the} 0 -320 0 0 0.3 0.3 {}
T {timeout near 3.3 to 3.6 ns at tt, ss and ff: above the 2 ns half period (no false fall while ref runs, +-20 ps} 0 -280 0 0 0.3 0.3 {}
T {jitter) and below 1.3 Tref = 5.2 ns. ref_ok = nor(sa, sb): low as soon as either timer runs out (a stop with ref} 0 -240 0 0 0.3 0.3 {}
T {low or high), high again at the first edge of a returning reference (its half precharges within ~0.3 ns).} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {opin.sym} -200 40 0 0 {name=p2 lab=ref_ok}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=NI1p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=rb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {rb = not ref: drives timer a's precharge and switch} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=NI1n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=rb}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {as the pmos} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=NI2p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=rbb}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {rbb = ref, buffered: drives timer b} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=NI2n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=rbb}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {as the pmos} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=NAp model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=ca}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {precharge: refills the MOS capacitor within ~0.3 ns of a rising edge} 240 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 160 0 0 {name=NAs model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=ca}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=xa}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vss}
T {switch: discharge only while ref is low, no fight with the precharge} 800 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 160 0 0 {name=NAd model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vss}
T {discharge current: 1 fin, gate at vdd (velocity-saturated, short channel)} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=NAc model=nmos_rvt l=126n nfin=1100}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=ca}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {timing capacitor: rvt channel charge; nfin sets the timeout (3.3 ns at tt)} 1920 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 320 0 0 {name=NAsn model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=ca}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vss}
T {sense: strong nmos, so sa rises only once ca has collapsed} 240 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 320 0 0 {name=NAsp model=pmos_lvt l=84n nfin=1}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=sa}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=ca}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vdd}
T {sense: weak long pmos, low trip point} 800 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 0 0 {name=NBp model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=cb}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=rbb}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vdd}
T {as NAp} 1360 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 320 0 0 {name=NBs model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=cb}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=rbb}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=xb}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vss}
T {as NAs} 1920 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 480 0 0 {name=NBd model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 450 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 120 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l52 lab=vss}
T {as NAd} 240 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 480 0 0 {name=NBc model=nmos_rvt l=126n nfin=1100}
C {lab_pin.sym} 680 450 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 640 480 0 0 {name=l54 lab=cb}
C {lab_pin.sym} 680 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=l56 lab=vss}
T {as NAc} 800 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 480 0 0 {name=NBsn model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 450 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1200 480 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 1240 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l60 lab=vss}
T {as NAsn} 1360 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 480 0 0 {name=NBsp model=pmos_lvt l=84n nfin=1}
C {lab_pin.sym} 1800 450 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 1760 480 0 0 {name=l62 lab=cb}
C {lab_pin.sym} 1800 510 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1800 480 0 1 {name=l64 lab=vdd}
T {as NAsp} 1920 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 640 0 0 {name=NO1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 610 0 1 {name=l65 lab=yo}
C {lab_pin.sym} 80 640 0 0 {name=l66 lab=sa}
C {lab_pin.sym} 120 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 640 0 1 {name=l68 lab=vdd}
T {nor pull-up stack: 4 fins, drives the PFD's rst and the logic} 240 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 640 0 0 {name=NO2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=ref_ok}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=yo}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vdd}
T {nor pull-up stack} 800 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 640 0 0 {name=NO3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 610 0 1 {name=l73 lab=ref_ok}
C {lab_pin.sym} 1200 640 0 0 {name=l74 lab=sa}
C {lab_pin.sym} 1240 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1240 640 0 1 {name=l76 lab=vss}
T {pull-down on timer a out} 1360 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 640 0 0 {name=NO4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 610 0 1 {name=l77 lab=ref_ok}
C {lab_pin.sym} 1760 640 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 1800 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1800 640 0 1 {name=l80 lab=vss}
T {pull-down on timer b out} 1920 630 0 0 0.15 0.15 {}
C {capa.sym} 100 800 0 0 {name=Cw_rb value="\{cwire\}" m=1}
C {lab_pin.sym} 100 770 0 1 {name=l81 lab=rb}
C {lab_pin.sym} 100 830 0 1 {name=l82 lab=vss}
T {wire} 240 790 0 0 0.15 0.15 {}
C {capa.sym} 660 800 0 0 {name=Cw_rbb value="\{cwire\}" m=1}
C {lab_pin.sym} 660 770 0 1 {name=l83 lab=rbb}
C {lab_pin.sym} 660 830 0 1 {name=l84 lab=vss}
T {wire} 800 790 0 0 0.15 0.15 {}
C {capa.sym} 1220 800 0 0 {name=Cw_ca value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 770 0 1 {name=l85 lab=ca}
C {lab_pin.sym} 1220 830 0 1 {name=l86 lab=vss}
T {wire} 1360 790 0 0 0.15 0.15 {}
C {capa.sym} 1780 800 0 0 {name=Cw_cb value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 770 0 1 {name=l87 lab=cb}
C {lab_pin.sym} 1780 830 0 1 {name=l88 lab=vss}
T {wire} 1920 790 0 0 0.15 0.15 {}
C {capa.sym} 100 960 0 0 {name=Cw_xa value="\{cwire\}" m=1}
C {lab_pin.sym} 100 930 0 1 {name=l89 lab=xa}
C {lab_pin.sym} 100 990 0 1 {name=l90 lab=vss}
T {wire} 240 950 0 0 0.15 0.15 {}
C {capa.sym} 660 960 0 0 {name=Cw_xb value="\{cwire\}" m=1}
C {lab_pin.sym} 660 930 0 1 {name=l91 lab=xb}
C {lab_pin.sym} 660 990 0 1 {name=l92 lab=vss}
T {wire} 800 950 0 0 0.15 0.15 {}
C {capa.sym} 1220 960 0 0 {name=Cw_sa value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 930 0 1 {name=l93 lab=sa}
C {lab_pin.sym} 1220 990 0 1 {name=l94 lab=vss}
T {wire} 1360 950 0 0 0.15 0.15 {}
C {capa.sym} 1780 960 0 0 {name=Cw_sb value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 930 0 1 {name=l95 lab=sb}
C {lab_pin.sym} 1780 990 0 1 {name=l96 lab=vss}
T {wire} 1920 950 0 0 0.15 0.15 {}
C {capa.sym} 100 1120 0 0 {name=Cw_yo value="\{cwire\}" m=1}
C {lab_pin.sym} 100 1090 0 1 {name=l97 lab=yo}
C {lab_pin.sym} 100 1150 0 1 {name=l98 lab=vss}
T {wire} 240 1110 0 0 0.15 0.15 {}
