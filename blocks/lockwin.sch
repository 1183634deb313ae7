v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockwin: lock-window detector. Measures the width of up xor dn (= |phase error|, design review F4: the tri-state} 0 -600 0 0 0.3 0.3 {}
T {PFD emits both pulses every cycle, so their absolute widths are not used) against a delay of six loaded inverter} 0 -560 0 0 0.3 0.3 {}
T {stages (about 80 ps at tt), and latches the result at ref's falling edge, after the reset, for a whole cycle.} 0 -520 0 0 0.3 0.3 {}
T {a = nand(up, dnb) is low while only up is on, b = nand(dn, upb) while only dn is on; x = nand(a, b) = up xor dn.} 0 -480 0 0 0.3 0.3 {}
T {Wide: x and x delayed overlap -> wn = nand(x, xd) low -> sets latch wd. side: latch s set by a (up led, fb late),} 0 -440 0 0 0.3 0.3 {}
T {cleared by b (dn led). At ref's fall two flip-flops take inwin = not wd and side; then a short clear pulse clrn} 0 -400 0 0 0.3 0.3 {}
T {(20 to 55 ps after the fall) empties wd for the next cycle. Outputs change at ref's fall, so the logic (clk_ref} 0 -360 0 0 0.3 0.3 {}
T {rising) reads them 2 ns after they settle.} 0 -320 0 0 0.3 0.3 {}
T {Delay stage: 1-fin slvt inverter loaded by a 4-fin slvt MOS capacitor (l = 126n). The MOS load grows where the} 0 -280 0 0 0.3 0.3 {}
T {devices are fast, so a stage moves less over corners (ss/ff delay ratio 1.33 against 1.68 for bare inverters);} 0 -240 0 0 0.3 0.3 {}
T {the window's edges must stay within 56 to 104 ps over corners and mismatch.} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ref}
C {opin.sym} -200 120 0 0 {name=p4 lab=inwin}
C {opin.sym} -200 160 0 0 {name=p5 lab=side}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=NI1p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=upbl}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {upb, local: 1 fin keeps the load on the PFD's up small} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=NI1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=upbl}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {as the pmos} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=NI2p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=dnbl}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {dnb, local, as upb} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=NI2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=dnbl}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {as the pmos} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=NAa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=a}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=up}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {up-only detector, pull-up} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 160 0 0 {name=NAb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=a}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=dnbl}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vdd}
T {pull-up} 800 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 160 0 0 {name=NAc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=a}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=up}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=sa}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vss}
T {stack of two, 2 fins: a falls as fast as it rises} 1360 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=NAd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=sa}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=dnbl}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vss}
T {stack of two} 1920 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 320 0 0 {name=NBa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=b}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vdd}
T {dn-only detector, the mirror of a} 240 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 320 0 0 {name=NBb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=b}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=upbl}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vdd}
T {pull-up} 800 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 320 0 0 {name=NBc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=b}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=sb1}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vss}
T {stack of two} 1360 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 320 0 0 {name=NBd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=sb1}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=upbl}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vss}
T {stack of two} 1920 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 480 0 0 {name=NXa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 450 0 1 {name=l49 lab=x}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=a}
C {lab_pin.sym} 120 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 480 0 1 {name=l52 lab=vdd}
T {x rises when a or b falls: drives the delay line and wn} 240 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 480 0 0 {name=NXb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 450 0 1 {name=l53 lab=x}
C {lab_pin.sym} 640 480 0 0 {name=l54 lab=b}
C {lab_pin.sym} 680 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 680 480 0 1 {name=l56 lab=vdd}
T {pull-up} 800 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 480 0 0 {name=NXc model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 450 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1200 480 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1240 510 0 1 {name=l59 lab=sx}
C {lab_pin.sym} 1240 480 0 1 {name=l60 lab=vss}
T {stack of two} 1360 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 480 0 0 {name=NXd model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1800 450 0 1 {name=l61 lab=sx}
C {lab_pin.sym} 1760 480 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1800 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l64 lab=vss}
T {stack of two} 1920 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 640 0 0 {name=NL1p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 610 0 1 {name=l65 lab=l1}
C {lab_pin.sym} 80 640 0 0 {name=l66 lab=x}
C {lab_pin.sym} 120 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 640 0 1 {name=l68 lab=vdd}
T {delay stage 1: 1-fin slvt inverter} 240 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 640 0 0 {name=NL1n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=l1}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=x}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vss}
T {delay stage 1} 800 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 640 0 0 {name=NL1c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 1240 610 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1200 640 0 0 {name=l74 lab=l1}
C {lab_pin.sym} 1240 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1240 640 0 1 {name=l76 lab=vss}
T {stage load: MOS capacitor; its length sets the window (105n centres the edges over corners)} 1360 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 640 0 0 {name=NL2p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1800 610 0 1 {name=l77 lab=l2}
C {lab_pin.sym} 1760 640 0 0 {name=l78 lab=l1}
C {lab_pin.sym} 1800 670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1800 640 0 1 {name=l80 lab=vdd}
T {delay stage 2} 1920 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 800 0 0 {name=NL2n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 770 0 1 {name=l81 lab=l2}
C {lab_pin.sym} 80 800 0 0 {name=l82 lab=l1}
C {lab_pin.sym} 120 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l84 lab=vss}
T {delay stage 2} 240 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 800 0 0 {name=NL2c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 680 770 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l86 lab=l2}
C {lab_pin.sym} 680 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l88 lab=vss}
T {stage load: MOS capacitor; l sets the window (105n: edges 70-90 ps over corners)} 800 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 800 0 0 {name=NL3p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1240 770 0 1 {name=l89 lab=l3}
C {lab_pin.sym} 1200 800 0 0 {name=l90 lab=l2}
C {lab_pin.sym} 1240 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1240 800 0 1 {name=l92 lab=vdd}
T {delay stage 3} 1360 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 800 0 0 {name=NL3n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1800 770 0 1 {name=l93 lab=l3}
C {lab_pin.sym} 1760 800 0 0 {name=l94 lab=l2}
C {lab_pin.sym} 1800 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1800 800 0 1 {name=l96 lab=vss}
T {delay stage 3} 1920 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 960 0 0 {name=NL3c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 120 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 80 960 0 0 {name=l98 lab=l3}
C {lab_pin.sym} 120 990 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l100 lab=vss}
T {stage load: MOS capacitor; l sets the window (105n: edges 70-90 ps over corners)} 240 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 960 0 0 {name=NL4p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 680 930 0 1 {name=l101 lab=l4}
C {lab_pin.sym} 640 960 0 0 {name=l102 lab=l3}
C {lab_pin.sym} 680 990 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 680 960 0 1 {name=l104 lab=vdd}
T {delay stage 4} 800 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 960 0 0 {name=NL4n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1240 930 0 1 {name=l105 lab=l4}
C {lab_pin.sym} 1200 960 0 0 {name=l106 lab=l3}
C {lab_pin.sym} 1240 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1240 960 0 1 {name=l108 lab=vss}
T {delay stage 4} 1360 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 960 0 0 {name=NL4c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 1800 930 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1760 960 0 0 {name=l110 lab=l4}
C {lab_pin.sym} 1800 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1800 960 0 1 {name=l112 lab=vss}
T {stage load: MOS capacitor; l sets the window (105n: edges 70-90 ps over corners)} 1920 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1120 0 0 {name=NL5p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 1090 0 1 {name=l113 lab=l5}
C {lab_pin.sym} 80 1120 0 0 {name=l114 lab=l4}
C {lab_pin.sym} 120 1150 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 120 1120 0 1 {name=l116 lab=vdd}
T {delay stage 5} 240 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1120 0 0 {name=NL5n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 680 1090 0 1 {name=l117 lab=l5}
C {lab_pin.sym} 640 1120 0 0 {name=l118 lab=l4}
C {lab_pin.sym} 680 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 680 1120 0 1 {name=l120 lab=vss}
T {delay stage 5} 800 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 1120 0 0 {name=NL5c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 1240 1090 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1200 1120 0 0 {name=l122 lab=l5}
C {lab_pin.sym} 1240 1150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1240 1120 0 1 {name=l124 lab=vss}
T {stage load: MOS capacitor; l sets the window (105n: edges 70-90 ps over corners)} 1360 1110 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1120 0 0 {name=NL6p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1800 1090 0 1 {name=l125 lab=xd}
C {lab_pin.sym} 1760 1120 0 0 {name=l126 lab=l5}
C {lab_pin.sym} 1800 1150 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1800 1120 0 1 {name=l128 lab=vdd}
T {delay stage 6, output xd} 1920 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1280 0 0 {name=NL6n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 1250 0 1 {name=l129 lab=xd}
C {lab_pin.sym} 80 1280 0 0 {name=l130 lab=l5}
C {lab_pin.sym} 120 1310 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 120 1280 0 1 {name=l132 lab=vss}
T {delay stage 6} 240 1270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1280 0 0 {name=NL6c model=nmos_slvt l=105n nfin=4}
C {lab_pin.sym} 680 1250 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 640 1280 0 0 {name=l134 lab=xd}
C {lab_pin.sym} 680 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 680 1280 0 1 {name=l136 lab=vss}
T {stage load: MOS capacitor; l sets the window (105n: edges 70-90 ps over corners)} 800 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1280 0 0 {name=NWa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1250 0 1 {name=l137 lab=wn}
C {lab_pin.sym} 1200 1280 0 0 {name=l138 lab=x}
C {lab_pin.sym} 1240 1310 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1240 1280 0 1 {name=l140 lab=vdd}
T {pull-up} 1360 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1280 0 0 {name=NWb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1250 0 1 {name=l141 lab=wn}
C {lab_pin.sym} 1760 1280 0 0 {name=l142 lab=xd}
C {lab_pin.sym} 1800 1310 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1800 1280 0 1 {name=l144 lab=vdd}
T {pull-up} 1920 1270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1440 0 0 {name=NWc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1410 0 1 {name=l145 lab=wn}
C {lab_pin.sym} 80 1440 0 0 {name=l146 lab=x}
C {lab_pin.sym} 120 1470 0 1 {name=l147 lab=sw}
C {lab_pin.sym} 120 1440 0 1 {name=l148 lab=vss}
T {stack of two} 240 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1440 0 0 {name=NWd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1410 0 1 {name=l149 lab=sw}
C {lab_pin.sym} 640 1440 0 0 {name=l150 lab=xd}
C {lab_pin.sym} 680 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 680 1440 0 1 {name=l152 lab=vss}
T {stack of two} 800 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1440 0 0 {name=NDa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1410 0 1 {name=l153 lab=wd}
C {lab_pin.sym} 1200 1440 0 0 {name=l154 lab=wn}
C {lab_pin.sym} 1240 1470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1240 1440 0 1 {name=l156 lab=vdd}
T {set: wn low -> wd high} 1360 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1440 0 0 {name=NDb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1410 0 1 {name=l157 lab=wd}
C {lab_pin.sym} 1760 1440 0 0 {name=l158 lab=wdb}
C {lab_pin.sym} 1800 1470 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1800 1440 0 1 {name=l160 lab=vdd}
T {latch feedback} 1920 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1600 0 0 {name=NDc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1570 0 1 {name=l161 lab=wd}
C {lab_pin.sym} 80 1600 0 0 {name=l162 lab=wn}
C {lab_pin.sym} 120 1630 0 1 {name=l163 lab=sd}
C {lab_pin.sym} 120 1600 0 1 {name=l164 lab=vss}
T {stack of two} 240 1590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1600 0 0 {name=NDd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1570 0 1 {name=l165 lab=sd}
C {lab_pin.sym} 640 1600 0 0 {name=l166 lab=wdb}
C {lab_pin.sym} 680 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 680 1600 0 1 {name=l168 lab=vss}
T {stack of two} 800 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1600 0 0 {name=NEa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1570 0 1 {name=l169 lab=wdb}
C {lab_pin.sym} 1200 1600 0 0 {name=l170 lab=wd}
C {lab_pin.sym} 1240 1630 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1240 1600 0 1 {name=l172 lab=vdd}
T {latch feedback} 1360 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1600 0 0 {name=NEb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1570 0 1 {name=l173 lab=wdb}
C {lab_pin.sym} 1760 1600 0 0 {name=l174 lab=clrn}
C {lab_pin.sym} 1800 1630 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1800 1600 0 1 {name=l176 lab=vdd}
T {clear: clrn low -> wdb high -> wd low} 1920 1590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1760 0 0 {name=NEc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1730 0 1 {name=l177 lab=wdb}
C {lab_pin.sym} 80 1760 0 0 {name=l178 lab=wd}
C {lab_pin.sym} 120 1790 0 1 {name=l179 lab=se}
C {lab_pin.sym} 120 1760 0 1 {name=l180 lab=vss}
T {stack of two} 240 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1760 0 0 {name=NEd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1730 0 1 {name=l181 lab=se}
C {lab_pin.sym} 640 1760 0 0 {name=l182 lab=clrn}
C {lab_pin.sym} 680 1790 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 680 1760 0 1 {name=l184 lab=vss}
T {stack of two} 800 1750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1760 0 0 {name=NSa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1730 0 1 {name=l185 lab=s}
C {lab_pin.sym} 1200 1760 0 0 {name=l186 lab=a}
C {lab_pin.sym} 1240 1790 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1240 1760 0 1 {name=l188 lab=vdd}
T {set by up-only} 1360 1750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1760 0 0 {name=NSb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1730 0 1 {name=l189 lab=s}
C {lab_pin.sym} 1760 1760 0 0 {name=l190 lab=sbl}
C {lab_pin.sym} 1800 1790 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1800 1760 0 1 {name=l192 lab=vdd}
T {latch feedback} 1920 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1920 0 0 {name=NSc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1890 0 1 {name=l193 lab=s}
C {lab_pin.sym} 80 1920 0 0 {name=l194 lab=a}
C {lab_pin.sym} 120 1950 0 1 {name=l195 lab=ss1}
C {lab_pin.sym} 120 1920 0 1 {name=l196 lab=vss}
T {stack of two} 240 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1920 0 0 {name=NSd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1890 0 1 {name=l197 lab=ss1}
C {lab_pin.sym} 640 1920 0 0 {name=l198 lab=sbl}
C {lab_pin.sym} 680 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l200 lab=vss}
T {stack of two} 800 1910 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1920 0 0 {name=NTa model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1890 0 1 {name=l201 lab=sbl}
C {lab_pin.sym} 1200 1920 0 0 {name=l202 lab=b}
C {lab_pin.sym} 1240 1950 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1240 1920 0 1 {name=l204 lab=vdd}
T {set by dn-only} 1360 1910 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1920 0 0 {name=NTb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 1890 0 1 {name=l205 lab=sbl}
C {lab_pin.sym} 1760 1920 0 0 {name=l206 lab=s}
C {lab_pin.sym} 1800 1950 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1800 1920 0 1 {name=l208 lab=vdd}
T {latch feedback} 1920 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2080 0 0 {name=NTc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 2050 0 1 {name=l209 lab=sbl}
C {lab_pin.sym} 80 2080 0 0 {name=l210 lab=b}
C {lab_pin.sym} 120 2110 0 1 {name=l211 lab=st}
C {lab_pin.sym} 120 2080 0 1 {name=l212 lab=vss}
T {stack of two} 240 2070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2080 0 0 {name=NTd model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 2050 0 1 {name=l213 lab=st}
C {lab_pin.sym} 640 2080 0 0 {name=l214 lab=s}
C {lab_pin.sym} 680 2110 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 680 2080 0 1 {name=l216 lab=vss}
T {stack of two} 800 2070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2080 0 0 {name=NC1p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 2050 0 1 {name=l217 lab=ck}
C {lab_pin.sym} 1200 2080 0 0 {name=l218 lab=ref}
C {lab_pin.sym} 1240 2110 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1240 2080 0 1 {name=l220 lab=vdd}
T {ck drives 8 transmission-gate gates: 2 fins} 1360 2070 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2080 0 0 {name=NC1n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 2050 0 1 {name=l221 lab=ck}
C {lab_pin.sym} 1760 2080 0 0 {name=l222 lab=ref}
C {lab_pin.sym} 1800 2110 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1800 2080 0 1 {name=l224 lab=vss}
T {as the pmos} 1920 2070 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2240 0 0 {name=NC2p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 2210 0 1 {name=l225 lab=ckb}
C {lab_pin.sym} 80 2240 0 0 {name=l226 lab=ck}
C {lab_pin.sym} 120 2270 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 120 2240 0 1 {name=l228 lab=vdd}
T {ckb, as ck} 240 2230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2240 0 0 {name=NC2n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 2210 0 1 {name=l229 lab=ckb}
C {lab_pin.sym} 640 2240 0 0 {name=l230 lab=ck}
C {lab_pin.sym} 680 2270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 680 2240 0 1 {name=l232 lab=vss}
T {as the pmos} 800 2230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2240 0 0 {name=NC3p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1240 2210 0 1 {name=l233 lab=e2}
C {lab_pin.sym} 1200 2240 0 0 {name=l234 lab=ckb}
C {lab_pin.sym} 1240 2270 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1240 2240 0 1 {name=l236 lab=vdd}
T {loaded stage: e2 rises ~15 ps after ref falls, after both flops closed their masters} 1360 2230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2240 0 0 {name=NC3n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1800 2210 0 1 {name=l237 lab=e2}
C {lab_pin.sym} 1760 2240 0 0 {name=l238 lab=ckb}
C {lab_pin.sym} 1800 2270 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1800 2240 0 1 {name=l240 lab=vss}
T {loaded stage} 1920 2230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2400 0 0 {name=NC3c model=nmos_slvt l=126n nfin=4}
C {lab_pin.sym} 120 2370 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 80 2400 0 0 {name=l242 lab=e2}
C {lab_pin.sym} 120 2430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 120 2400 0 1 {name=l244 lab=vss}
T {stage load, as the delay line} 240 2390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 2400 0 0 {name=NC4p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 680 2370 0 1 {name=l245 lab=e3}
C {lab_pin.sym} 640 2400 0 0 {name=l246 lab=e2}
C {lab_pin.sym} 680 2430 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 680 2400 0 1 {name=l248 lab=vdd}
T {loaded stage} 800 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 2400 0 0 {name=NC4n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1240 2370 0 1 {name=l249 lab=e3}
C {lab_pin.sym} 1200 2400 0 0 {name=l250 lab=e2}
C {lab_pin.sym} 1240 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1240 2400 0 1 {name=l252 lab=vss}
T {loaded stage} 1360 2390 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 2400 0 0 {name=NC4c model=nmos_slvt l=126n nfin=4}
C {lab_pin.sym} 1800 2370 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1760 2400 0 0 {name=l254 lab=e3}
C {lab_pin.sym} 1800 2430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1800 2400 0 1 {name=l256 lab=vss}
T {stage load} 1920 2390 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 2560 0 0 {name=NC5p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 2530 0 1 {name=l257 lab=e4}
C {lab_pin.sym} 80 2560 0 0 {name=l258 lab=e3}
C {lab_pin.sym} 120 2590 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 120 2560 0 1 {name=l260 lab=vdd}
T {loaded stage} 240 2550 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2560 0 0 {name=NC5n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 680 2530 0 1 {name=l261 lab=e4}
C {lab_pin.sym} 640 2560 0 0 {name=l262 lab=e3}
C {lab_pin.sym} 680 2590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 680 2560 0 1 {name=l264 lab=vss}
T {loaded stage} 800 2550 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 2560 0 0 {name=NC5c model=nmos_slvt l=126n nfin=4}
C {lab_pin.sym} 1240 2530 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1200 2560 0 0 {name=l266 lab=e4}
C {lab_pin.sym} 1240 2590 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1240 2560 0 1 {name=l268 lab=vss}
T {stage load} 1360 2550 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 2560 0 0 {name=NC6p model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1800 2530 0 1 {name=l269 lab=e5}
C {lab_pin.sym} 1760 2560 0 0 {name=l270 lab=e4}
C {lab_pin.sym} 1800 2590 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1800 2560 0 1 {name=l272 lab=vdd}
T {loaded stage: e5 falls three stages (~40 ps) after e2 rises, the clear width} 1920 2550 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2720 0 0 {name=NC6n model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 120 2690 0 1 {name=l273 lab=e5}
C {lab_pin.sym} 80 2720 0 0 {name=l274 lab=e4}
C {lab_pin.sym} 120 2750 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 120 2720 0 1 {name=l276 lab=vss}
T {loaded stage} 240 2710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2720 0 0 {name=NC6c model=nmos_slvt l=126n nfin=4}
C {lab_pin.sym} 680 2690 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 640 2720 0 0 {name=l278 lab=e5}
C {lab_pin.sym} 680 2750 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 680 2720 0 1 {name=l280 lab=vss}
T {stage load} 800 2710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 2720 0 0 {name=NC7a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 2690 0 1 {name=l281 lab=clrn}
C {lab_pin.sym} 1200 2720 0 0 {name=l282 lab=e2}
C {lab_pin.sym} 1240 2750 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1240 2720 0 1 {name=l284 lab=vdd}
T {clrn = nand(e2, e5): low only just after ref falls} 1360 2710 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 2720 0 0 {name=NC7b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 2690 0 1 {name=l285 lab=clrn}
C {lab_pin.sym} 1760 2720 0 0 {name=l286 lab=e5}
C {lab_pin.sym} 1800 2750 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1800 2720 0 1 {name=l288 lab=vdd}
T {pull-up} 1920 2710 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2880 0 0 {name=NC7c model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 2850 0 1 {name=l289 lab=clrn}
C {lab_pin.sym} 80 2880 0 0 {name=l290 lab=e2}
C {lab_pin.sym} 120 2910 0 1 {name=l291 lab=sc}
C {lab_pin.sym} 120 2880 0 1 {name=l292 lab=vss}
T {stack of two} 240 2870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 2880 0 0 {name=NC7d model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 2850 0 1 {name=l293 lab=sc}
C {lab_pin.sym} 640 2880 0 0 {name=l294 lab=e5}
C {lab_pin.sym} 680 2910 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 680 2880 0 1 {name=l296 lab=vss}
T {stack of two} 800 2870 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 2880 0 0 {name=NF1a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 2850 0 1 {name=l297 lab=wdb}
C {lab_pin.sym} 1200 2880 0 0 {name=l298 lab=ckb}
C {lab_pin.sym} 1240 2910 0 1 {name=l299 lab=m1}
C {lab_pin.sym} 1240 2880 0 1 {name=l300 lab=vss}
T {master gate, open while ck is low} 1360 2870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 2880 0 0 {name=NF1b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 2850 0 1 {name=l301 lab=wdb}
C {lab_pin.sym} 1760 2880 0 0 {name=l302 lab=ck}
C {lab_pin.sym} 1800 2910 0 1 {name=l303 lab=m1}
C {lab_pin.sym} 1800 2880 0 1 {name=l304 lab=vdd}
T {master gate, pmos half} 1920 2870 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 3040 0 0 {name=NF1c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3010 0 1 {name=l305 lab=mb1}
C {lab_pin.sym} 80 3040 0 0 {name=l306 lab=m1}
C {lab_pin.sym} 120 3070 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 120 3040 0 1 {name=l308 lab=vdd}
T {master inverter} 240 3030 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 3040 0 0 {name=NF1d model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 3010 0 1 {name=l309 lab=mb1}
C {lab_pin.sym} 640 3040 0 0 {name=l310 lab=m1}
C {lab_pin.sym} 680 3070 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 680 3040 0 1 {name=l312 lab=vss}
T {master inverter} 800 3030 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 3040 0 0 {name=NF1e model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3010 0 1 {name=l313 lab=mf1}
C {lab_pin.sym} 1200 3040 0 0 {name=l314 lab=mb1}
C {lab_pin.sym} 1240 3070 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1240 3040 0 1 {name=l316 lab=vdd}
T {master keeper inverter} 1360 3030 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 3040 0 0 {name=NF1f model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3010 0 1 {name=l317 lab=mf1}
C {lab_pin.sym} 1760 3040 0 0 {name=l318 lab=mb1}
C {lab_pin.sym} 1800 3070 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1800 3040 0 1 {name=l320 lab=vss}
T {master keeper inverter} 1920 3030 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 3200 0 0 {name=NF1g model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3170 0 1 {name=l321 lab=mf1}
C {lab_pin.sym} 80 3200 0 0 {name=l322 lab=ck}
C {lab_pin.sym} 120 3230 0 1 {name=l323 lab=m1}
C {lab_pin.sym} 120 3200 0 1 {name=l324 lab=vss}
T {keeper gate, closed while ck is low (no fight with the data)} 240 3190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 3200 0 0 {name=NF1h model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 3170 0 1 {name=l325 lab=mf1}
C {lab_pin.sym} 640 3200 0 0 {name=l326 lab=ckb}
C {lab_pin.sym} 680 3230 0 1 {name=l327 lab=m1}
C {lab_pin.sym} 680 3200 0 1 {name=l328 lab=vdd}
T {keeper gate, pmos half} 800 3190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 3200 0 0 {name=NF1i model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3170 0 1 {name=l329 lab=mb1}
C {lab_pin.sym} 1200 3200 0 0 {name=l330 lab=ck}
C {lab_pin.sym} 1240 3230 0 1 {name=l331 lab=s1}
C {lab_pin.sym} 1240 3200 0 1 {name=l332 lab=vss}
T {slave gate, open while ck is high} 1360 3190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 3200 0 0 {name=NF1j model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3170 0 1 {name=l333 lab=mb1}
C {lab_pin.sym} 1760 3200 0 0 {name=l334 lab=ckb}
C {lab_pin.sym} 1800 3230 0 1 {name=l335 lab=s1}
C {lab_pin.sym} 1800 3200 0 1 {name=l336 lab=vdd}
T {slave gate, pmos half} 1920 3190 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 3360 0 0 {name=NF1k model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 3330 0 1 {name=l337 lab=inwin}
C {lab_pin.sym} 80 3360 0 0 {name=l338 lab=s1}
C {lab_pin.sym} 120 3390 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 120 3360 0 1 {name=l340 lab=vdd}
T {output inverter: drives the logic's synchroniser} 240 3350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 3360 0 0 {name=NF1l model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 3330 0 1 {name=l341 lab=inwin}
C {lab_pin.sym} 640 3360 0 0 {name=l342 lab=s1}
C {lab_pin.sym} 680 3390 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 680 3360 0 1 {name=l344 lab=vss}
T {output inverter} 800 3350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 3360 0 0 {name=NF1m model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3330 0 1 {name=l345 lab=sf1}
C {lab_pin.sym} 1200 3360 0 0 {name=l346 lab=inwin}
C {lab_pin.sym} 1240 3390 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1240 3360 0 1 {name=l348 lab=vdd}
T {slave keeper inverter} 1360 3350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 3360 0 0 {name=NF1n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3330 0 1 {name=l349 lab=sf1}
C {lab_pin.sym} 1760 3360 0 0 {name=l350 lab=inwin}
C {lab_pin.sym} 1800 3390 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1800 3360 0 1 {name=l352 lab=vss}
T {slave keeper inverter} 1920 3350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 3520 0 0 {name=NF1o model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3490 0 1 {name=l353 lab=sf1}
C {lab_pin.sym} 80 3520 0 0 {name=l354 lab=ckb}
C {lab_pin.sym} 120 3550 0 1 {name=l355 lab=s1}
C {lab_pin.sym} 120 3520 0 1 {name=l356 lab=vss}
T {slave keeper gate, closed while ck is high} 240 3510 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 3520 0 0 {name=NF1q model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 3490 0 1 {name=l357 lab=sf1}
C {lab_pin.sym} 640 3520 0 0 {name=l358 lab=ck}
C {lab_pin.sym} 680 3550 0 1 {name=l359 lab=s1}
C {lab_pin.sym} 680 3520 0 1 {name=l360 lab=vdd}
T {slave keeper gate, pmos half} 800 3510 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 3520 0 0 {name=NF2a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3490 0 1 {name=l361 lab=s}
C {lab_pin.sym} 1200 3520 0 0 {name=l362 lab=ckb}
C {lab_pin.sym} 1240 3550 0 1 {name=l363 lab=m2}
C {lab_pin.sym} 1240 3520 0 1 {name=l364 lab=vss}
T {master gate} 1360 3510 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 3520 0 0 {name=NF2b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3490 0 1 {name=l365 lab=s}
C {lab_pin.sym} 1760 3520 0 0 {name=l366 lab=ck}
C {lab_pin.sym} 1800 3550 0 1 {name=l367 lab=m2}
C {lab_pin.sym} 1800 3520 0 1 {name=l368 lab=vdd}
T {master gate, pmos half} 1920 3510 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 3680 0 0 {name=NF2c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3650 0 1 {name=l369 lab=mb2}
C {lab_pin.sym} 80 3680 0 0 {name=l370 lab=m2}
C {lab_pin.sym} 120 3710 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 120 3680 0 1 {name=l372 lab=vdd}
T {master inverter} 240 3670 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 3680 0 0 {name=NF2d model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 3650 0 1 {name=l373 lab=mb2}
C {lab_pin.sym} 640 3680 0 0 {name=l374 lab=m2}
C {lab_pin.sym} 680 3710 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 680 3680 0 1 {name=l376 lab=vss}
T {master inverter} 800 3670 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 3680 0 0 {name=NF2e model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3650 0 1 {name=l377 lab=mf2}
C {lab_pin.sym} 1200 3680 0 0 {name=l378 lab=mb2}
C {lab_pin.sym} 1240 3710 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1240 3680 0 1 {name=l380 lab=vdd}
T {master keeper inverter} 1360 3670 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 3680 0 0 {name=NF2f model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3650 0 1 {name=l381 lab=mf2}
C {lab_pin.sym} 1760 3680 0 0 {name=l382 lab=mb2}
C {lab_pin.sym} 1800 3710 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 1800 3680 0 1 {name=l384 lab=vss}
T {master keeper inverter} 1920 3670 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 3840 0 0 {name=NF2g model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 3810 0 1 {name=l385 lab=mf2}
C {lab_pin.sym} 80 3840 0 0 {name=l386 lab=ck}
C {lab_pin.sym} 120 3870 0 1 {name=l387 lab=m2}
C {lab_pin.sym} 120 3840 0 1 {name=l388 lab=vss}
T {keeper gate} 240 3830 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 3840 0 0 {name=NF2h model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 3810 0 1 {name=l389 lab=mf2}
C {lab_pin.sym} 640 3840 0 0 {name=l390 lab=ckb}
C {lab_pin.sym} 680 3870 0 1 {name=l391 lab=m2}
C {lab_pin.sym} 680 3840 0 1 {name=l392 lab=vdd}
T {keeper gate, pmos half} 800 3830 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 3840 0 0 {name=NF2i model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3810 0 1 {name=l393 lab=mb2}
C {lab_pin.sym} 1200 3840 0 0 {name=l394 lab=ck}
C {lab_pin.sym} 1240 3870 0 1 {name=l395 lab=s2}
C {lab_pin.sym} 1240 3840 0 1 {name=l396 lab=vss}
T {slave gate} 1360 3830 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 3840 0 0 {name=NF2j model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3810 0 1 {name=l397 lab=mb2}
C {lab_pin.sym} 1760 3840 0 0 {name=l398 lab=ckb}
C {lab_pin.sym} 1800 3870 0 1 {name=l399 lab=s2}
C {lab_pin.sym} 1800 3840 0 1 {name=l400 lab=vdd}
T {slave gate, pmos half} 1920 3830 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 4000 0 0 {name=NF2k model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 3970 0 1 {name=l401 lab=side}
C {lab_pin.sym} 80 4000 0 0 {name=l402 lab=s2}
C {lab_pin.sym} 120 4030 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 120 4000 0 1 {name=l404 lab=vdd}
T {output inverter} 240 3990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 4000 0 0 {name=NF2l model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 3970 0 1 {name=l405 lab=side}
C {lab_pin.sym} 640 4000 0 0 {name=l406 lab=s2}
C {lab_pin.sym} 680 4030 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 680 4000 0 1 {name=l408 lab=vss}
T {output inverter} 800 3990 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 4000 0 0 {name=NF2m model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 3970 0 1 {name=l409 lab=sf2}
C {lab_pin.sym} 1200 4000 0 0 {name=l410 lab=side}
C {lab_pin.sym} 1240 4030 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1240 4000 0 1 {name=l412 lab=vdd}
T {slave keeper inverter} 1360 3990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 4000 0 0 {name=NF2n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1800 3970 0 1 {name=l413 lab=sf2}
C {lab_pin.sym} 1760 4000 0 0 {name=l414 lab=side}
C {lab_pin.sym} 1800 4030 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1800 4000 0 1 {name=l416 lab=vss}
T {slave keeper inverter} 1920 3990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 4160 0 0 {name=NF2o model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 4130 0 1 {name=l417 lab=sf2}
C {lab_pin.sym} 80 4160 0 0 {name=l418 lab=ckb}
C {lab_pin.sym} 120 4190 0 1 {name=l419 lab=s2}
C {lab_pin.sym} 120 4160 0 1 {name=l420 lab=vss}
T {slave keeper gate} 240 4150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 4160 0 0 {name=NF2q model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 680 4130 0 1 {name=l421 lab=sf2}
C {lab_pin.sym} 640 4160 0 0 {name=l422 lab=ck}
C {lab_pin.sym} 680 4190 0 1 {name=l423 lab=s2}
C {lab_pin.sym} 680 4160 0 1 {name=l424 lab=vdd}
T {slave keeper gate, pmos half} 800 4150 0 0 0.15 0.15 {}
C {capa.sym} 1220 4160 0 0 {name=Cw_upbl value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4130 0 1 {name=l425 lab=upbl}
C {lab_pin.sym} 1220 4190 0 1 {name=l426 lab=vss}
T {wire} 1360 4150 0 0 0.15 0.15 {}
C {capa.sym} 1780 4160 0 0 {name=Cw_dnbl value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4130 0 1 {name=l427 lab=dnbl}
C {lab_pin.sym} 1780 4190 0 1 {name=l428 lab=vss}
T {wire} 1920 4150 0 0 0.15 0.15 {}
C {capa.sym} 100 4320 0 0 {name=Cw_a value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4290 0 1 {name=l429 lab=a}
C {lab_pin.sym} 100 4350 0 1 {name=l430 lab=vss}
T {wire} 240 4310 0 0 0.15 0.15 {}
C {capa.sym} 660 4320 0 0 {name=Cw_b value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4290 0 1 {name=l431 lab=b}
C {lab_pin.sym} 660 4350 0 1 {name=l432 lab=vss}
T {wire} 800 4310 0 0 0.15 0.15 {}
C {capa.sym} 1220 4320 0 0 {name=Cw_sa value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4290 0 1 {name=l433 lab=sa}
C {lab_pin.sym} 1220 4350 0 1 {name=l434 lab=vss}
T {wire} 1360 4310 0 0 0.15 0.15 {}
C {capa.sym} 1780 4320 0 0 {name=Cw_sb1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4290 0 1 {name=l435 lab=sb1}
C {lab_pin.sym} 1780 4350 0 1 {name=l436 lab=vss}
T {wire} 1920 4310 0 0 0.15 0.15 {}
C {capa.sym} 100 4480 0 0 {name=Cw_x value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4450 0 1 {name=l437 lab=x}
C {lab_pin.sym} 100 4510 0 1 {name=l438 lab=vss}
T {wire} 240 4470 0 0 0.15 0.15 {}
C {capa.sym} 660 4480 0 0 {name=Cw_sx value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4450 0 1 {name=l439 lab=sx}
C {lab_pin.sym} 660 4510 0 1 {name=l440 lab=vss}
T {wire} 800 4470 0 0 0.15 0.15 {}
C {capa.sym} 1220 4480 0 0 {name=Cw_l1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4450 0 1 {name=l441 lab=l1}
C {lab_pin.sym} 1220 4510 0 1 {name=l442 lab=vss}
T {wire} 1360 4470 0 0 0.15 0.15 {}
C {capa.sym} 1780 4480 0 0 {name=Cw_l2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4450 0 1 {name=l443 lab=l2}
C {lab_pin.sym} 1780 4510 0 1 {name=l444 lab=vss}
T {wire} 1920 4470 0 0 0.15 0.15 {}
C {capa.sym} 100 4640 0 0 {name=Cw_l3 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4610 0 1 {name=l445 lab=l3}
C {lab_pin.sym} 100 4670 0 1 {name=l446 lab=vss}
T {wire} 240 4630 0 0 0.15 0.15 {}
C {capa.sym} 660 4640 0 0 {name=Cw_l4 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4610 0 1 {name=l447 lab=l4}
C {lab_pin.sym} 660 4670 0 1 {name=l448 lab=vss}
T {wire} 800 4630 0 0 0.15 0.15 {}
C {capa.sym} 1220 4640 0 0 {name=Cw_l5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4610 0 1 {name=l449 lab=l5}
C {lab_pin.sym} 1220 4670 0 1 {name=l450 lab=vss}
T {wire} 1360 4630 0 0 0.15 0.15 {}
C {capa.sym} 1780 4640 0 0 {name=Cw_xd value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4610 0 1 {name=l451 lab=xd}
C {lab_pin.sym} 1780 4670 0 1 {name=l452 lab=vss}
T {wire} 1920 4630 0 0 0.15 0.15 {}
C {capa.sym} 100 4800 0 0 {name=Cw_wn value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4770 0 1 {name=l453 lab=wn}
C {lab_pin.sym} 100 4830 0 1 {name=l454 lab=vss}
T {wire} 240 4790 0 0 0.15 0.15 {}
C {capa.sym} 660 4800 0 0 {name=Cw_sw value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4770 0 1 {name=l455 lab=sw}
C {lab_pin.sym} 660 4830 0 1 {name=l456 lab=vss}
T {wire} 800 4790 0 0 0.15 0.15 {}
C {capa.sym} 1220 4800 0 0 {name=Cw_wd value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4770 0 1 {name=l457 lab=wd}
C {lab_pin.sym} 1220 4830 0 1 {name=l458 lab=vss}
T {wire} 1360 4790 0 0 0.15 0.15 {}
C {capa.sym} 1780 4800 0 0 {name=Cw_wdb value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4770 0 1 {name=l459 lab=wdb}
C {lab_pin.sym} 1780 4830 0 1 {name=l460 lab=vss}
T {wire} 1920 4790 0 0 0.15 0.15 {}
C {capa.sym} 100 4960 0 0 {name=Cw_sd value="\{cwire\}" m=1}
C {lab_pin.sym} 100 4930 0 1 {name=l461 lab=sd}
C {lab_pin.sym} 100 4990 0 1 {name=l462 lab=vss}
T {wire} 240 4950 0 0 0.15 0.15 {}
C {capa.sym} 660 4960 0 0 {name=Cw_se value="\{cwire\}" m=1}
C {lab_pin.sym} 660 4930 0 1 {name=l463 lab=se}
C {lab_pin.sym} 660 4990 0 1 {name=l464 lab=vss}
T {wire} 800 4950 0 0 0.15 0.15 {}
C {capa.sym} 1220 4960 0 0 {name=Cw_s value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 4930 0 1 {name=l465 lab=s}
C {lab_pin.sym} 1220 4990 0 1 {name=l466 lab=vss}
T {wire} 1360 4950 0 0 0.15 0.15 {}
C {capa.sym} 1780 4960 0 0 {name=Cw_sbl value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 4930 0 1 {name=l467 lab=sbl}
C {lab_pin.sym} 1780 4990 0 1 {name=l468 lab=vss}
T {wire} 1920 4950 0 0 0.15 0.15 {}
C {capa.sym} 100 5120 0 0 {name=Cw_ss1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 5090 0 1 {name=l469 lab=ss1}
C {lab_pin.sym} 100 5150 0 1 {name=l470 lab=vss}
T {wire} 240 5110 0 0 0.15 0.15 {}
C {capa.sym} 660 5120 0 0 {name=Cw_st value="\{cwire\}" m=1}
C {lab_pin.sym} 660 5090 0 1 {name=l471 lab=st}
C {lab_pin.sym} 660 5150 0 1 {name=l472 lab=vss}
T {wire} 800 5110 0 0 0.15 0.15 {}
C {capa.sym} 1220 5120 0 0 {name=Cw_ck value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 5090 0 1 {name=l473 lab=ck}
C {lab_pin.sym} 1220 5150 0 1 {name=l474 lab=vss}
T {wire} 1360 5110 0 0 0.15 0.15 {}
C {capa.sym} 1780 5120 0 0 {name=Cw_ckb value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 5090 0 1 {name=l475 lab=ckb}
C {lab_pin.sym} 1780 5150 0 1 {name=l476 lab=vss}
T {wire} 1920 5110 0 0 0.15 0.15 {}
C {capa.sym} 100 5280 0 0 {name=Cw_e2 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 5250 0 1 {name=l477 lab=e2}
C {lab_pin.sym} 100 5310 0 1 {name=l478 lab=vss}
T {wire} 240 5270 0 0 0.15 0.15 {}
C {capa.sym} 660 5280 0 0 {name=Cw_e3 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 5250 0 1 {name=l479 lab=e3}
C {lab_pin.sym} 660 5310 0 1 {name=l480 lab=vss}
T {wire} 800 5270 0 0 0.15 0.15 {}
C {capa.sym} 1220 5280 0 0 {name=Cw_e4 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 5250 0 1 {name=l481 lab=e4}
C {lab_pin.sym} 1220 5310 0 1 {name=l482 lab=vss}
T {wire} 1360 5270 0 0 0.15 0.15 {}
C {capa.sym} 1780 5280 0 0 {name=Cw_e5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 5250 0 1 {name=l483 lab=e5}
C {lab_pin.sym} 1780 5310 0 1 {name=l484 lab=vss}
T {wire} 1920 5270 0 0 0.15 0.15 {}
C {capa.sym} 100 5440 0 0 {name=Cw_clrn value="\{cwire\}" m=1}
C {lab_pin.sym} 100 5410 0 1 {name=l485 lab=clrn}
C {lab_pin.sym} 100 5470 0 1 {name=l486 lab=vss}
T {wire} 240 5430 0 0 0.15 0.15 {}
C {capa.sym} 660 5440 0 0 {name=Cw_sc value="\{cwire\}" m=1}
C {lab_pin.sym} 660 5410 0 1 {name=l487 lab=sc}
C {lab_pin.sym} 660 5470 0 1 {name=l488 lab=vss}
T {wire} 800 5430 0 0 0.15 0.15 {}
C {capa.sym} 1220 5440 0 0 {name=Cw_m1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 5410 0 1 {name=l489 lab=m1}
C {lab_pin.sym} 1220 5470 0 1 {name=l490 lab=vss}
T {wire} 1360 5430 0 0 0.15 0.15 {}
C {capa.sym} 1780 5440 0 0 {name=Cw_mb1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 5410 0 1 {name=l491 lab=mb1}
C {lab_pin.sym} 1780 5470 0 1 {name=l492 lab=vss}
T {wire} 1920 5430 0 0 0.15 0.15 {}
C {capa.sym} 100 5600 0 0 {name=Cw_mf1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 5570 0 1 {name=l493 lab=mf1}
C {lab_pin.sym} 100 5630 0 1 {name=l494 lab=vss}
T {wire} 240 5590 0 0 0.15 0.15 {}
C {capa.sym} 660 5600 0 0 {name=Cw_s1 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 5570 0 1 {name=l495 lab=s1}
C {lab_pin.sym} 660 5630 0 1 {name=l496 lab=vss}
T {wire} 800 5590 0 0 0.15 0.15 {}
C {capa.sym} 1220 5600 0 0 {name=Cw_sf1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 5570 0 1 {name=l497 lab=sf1}
C {lab_pin.sym} 1220 5630 0 1 {name=l498 lab=vss}
T {wire} 1360 5590 0 0 0.15 0.15 {}
C {capa.sym} 1780 5600 0 0 {name=Cw_m2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 5570 0 1 {name=l499 lab=m2}
C {lab_pin.sym} 1780 5630 0 1 {name=l500 lab=vss}
T {wire} 1920 5590 0 0 0.15 0.15 {}
C {capa.sym} 100 5760 0 0 {name=Cw_mb2 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 5730 0 1 {name=l501 lab=mb2}
C {lab_pin.sym} 100 5790 0 1 {name=l502 lab=vss}
T {wire} 240 5750 0 0 0.15 0.15 {}
C {capa.sym} 660 5760 0 0 {name=Cw_mf2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 5730 0 1 {name=l503 lab=mf2}
C {lab_pin.sym} 660 5790 0 1 {name=l504 lab=vss}
T {wire} 800 5750 0 0 0.15 0.15 {}
C {capa.sym} 1220 5760 0 0 {name=Cw_s2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 5730 0 1 {name=l505 lab=s2}
C {lab_pin.sym} 1220 5790 0 1 {name=l506 lab=vss}
T {wire} 1360 5750 0 0 0.15 0.15 {}
C {capa.sym} 1780 5760 0 0 {name=Cw_sf2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 5730 0 1 {name=l507 lab=sf2}
C {lab_pin.sym} 1780 5790 0 1 {name=l508 lab=vss}
T {wire} 1920 5750 0 0 0.15 0.15 {}
