v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT vpreset: holds the pump node vcp at vmid (sel1 sel0 = 00; 11 also), vlo (01) or vhi (10) while en is high.} 0 -360 0 0 0.3 0.3 {}
T {A two-stage follower: complementary-input OTA (NMOS and PMOS pairs in parallel, so 0.19 to 0.52 V targets work at} 0 -320 0 0 0.3 0.3 {}
T {0.665 V) and a CMOS inverter output stage (Miller compensated) that sources or sinks the ~0.36 mA that C1 draws} 0 -280 0 0 0.3 0.3 {}
T {through R1 after a 0.3 V step; the loop closes at vcp itself (through the output switch). en low: the bias is cut,} 0 -240 0 0 0.3 0.3 {}
T {the output stage off and the output switch open (rvt, low leakage), so vcp floats free.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vmid}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vlo}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vhi}
C {ipin.sym} -200 160 0 0 {name=p5 lab=sel1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel0}
C {ipin.sym} -200 240 0 0 {name=p7 lab=en}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Ni1p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=s1b}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {sel1 inverter} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Ni1n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=s1b}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=sel1}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {sel1 inverter} 800 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 0 0 0 {name=Ni0p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=s0b}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vdd}
T {sel0 inverter} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Ni0n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=s0b}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {sel0 inverter} 1920 -10 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 160 0 0 {name=Nep model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=en}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vdd}
T {en inverter} 240 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 160 0 0 {name=Nen model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=en}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vss}
T {en inverter} 800 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 160 0 0 {name=Nlo1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 130 0 1 {name=l25 lab=k1}
C {lab_pin.sym} 1200 160 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 1240 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 160 0 1 {name=l28 lab=vdd}
T {slo = NOR(sel1, s0b): 01} 1360 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 160 0 0 {name=Nlo2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 130 0 1 {name=l29 lab=slo}
C {lab_pin.sym} 1760 160 0 0 {name=l30 lab=s0b}
C {lab_pin.sym} 1800 190 0 1 {name=l31 lab=k1}
C {lab_pin.sym} 1800 160 0 1 {name=l32 lab=vdd}
T {NOR} 1920 150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 320 0 0 {name=Nlo3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 290 0 1 {name=l33 lab=slo}
C {lab_pin.sym} 80 320 0 0 {name=l34 lab=sel1}
C {lab_pin.sym} 120 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l36 lab=vss}
T {NOR} 240 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 320 0 0 {name=Nlo4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=slo}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=s0b}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
T {NOR} 800 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 0 0 {name=Nhi1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 290 0 1 {name=l41 lab=k2}
C {lab_pin.sym} 1200 320 0 0 {name=l42 lab=s1b}
C {lab_pin.sym} 1240 350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 320 0 1 {name=l44 lab=vdd}
T {shi = NOR(s1b, sel0): 10} 1360 310 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 320 0 0 {name=Nhi2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 290 0 1 {name=l45 lab=shi}
C {lab_pin.sym} 1760 320 0 0 {name=l46 lab=sel0}
C {lab_pin.sym} 1800 350 0 1 {name=l47 lab=k2}
C {lab_pin.sym} 1800 320 0 1 {name=l48 lab=vdd}
T {NOR} 1920 310 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 480 0 0 {name=Nhi3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 450 0 1 {name=l49 lab=shi}
C {lab_pin.sym} 80 480 0 0 {name=l50 lab=s1b}
C {lab_pin.sym} 120 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l52 lab=vss}
T {NOR} 240 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 480 0 0 {name=Nhi4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 450 0 1 {name=l53 lab=shi}
C {lab_pin.sym} 640 480 0 0 {name=l54 lab=sel0}
C {lab_pin.sym} 680 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=l56 lab=vss}
T {NOR} 800 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 480 0 0 {name=Nmi1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 450 0 1 {name=l57 lab=k3}
C {lab_pin.sym} 1200 480 0 0 {name=l58 lab=slo}
C {lab_pin.sym} 1240 510 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1240 480 0 1 {name=l60 lab=vdd}
T {smid = NOR(slo, shi): 00 and 11} 1360 470 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 480 0 0 {name=Nmi2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 450 0 1 {name=l61 lab=smid}
C {lab_pin.sym} 1760 480 0 0 {name=l62 lab=shi}
C {lab_pin.sym} 1800 510 0 1 {name=l63 lab=k3}
C {lab_pin.sym} 1800 480 0 1 {name=l64 lab=vdd}
T {NOR} 1920 470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 640 0 0 {name=Nmi3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 610 0 1 {name=l65 lab=smid}
C {lab_pin.sym} 80 640 0 0 {name=l66 lab=slo}
C {lab_pin.sym} 120 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l68 lab=vss}
T {NOR} 240 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 640 0 0 {name=Nmi4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=smid}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=shi}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vss}
T {NOR} 800 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 640 0 0 {name=Nlob1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 610 0 1 {name=l73 lab=slob}
C {lab_pin.sym} 1200 640 0 0 {name=l74 lab=slo}
C {lab_pin.sym} 1240 670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1240 640 0 1 {name=l76 lab=vdd}
T {complement for the TG} 1360 630 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 640 0 0 {name=Nlob2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 610 0 1 {name=l77 lab=slob}
C {lab_pin.sym} 1760 640 0 0 {name=l78 lab=slo}
C {lab_pin.sym} 1800 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1800 640 0 1 {name=l80 lab=vss}
T {complement} 1920 630 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 800 0 0 {name=Nhib1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 770 0 1 {name=l81 lab=shib}
C {lab_pin.sym} 80 800 0 0 {name=l82 lab=shi}
C {lab_pin.sym} 120 830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 800 0 1 {name=l84 lab=vdd}
T {complement} 240 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 800 0 0 {name=Nhib2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 770 0 1 {name=l85 lab=shib}
C {lab_pin.sym} 640 800 0 0 {name=l86 lab=shi}
C {lab_pin.sym} 680 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l88 lab=vss}
T {complement} 800 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 800 0 0 {name=Nmib1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 770 0 1 {name=l89 lab=smidb}
C {lab_pin.sym} 1200 800 0 0 {name=l90 lab=smid}
C {lab_pin.sym} 1240 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1240 800 0 1 {name=l92 lab=vdd}
T {complement} 1360 790 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 800 0 0 {name=Nmib2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 770 0 1 {name=l93 lab=smidb}
C {lab_pin.sym} 1760 800 0 0 {name=l94 lab=smid}
C {lab_pin.sym} 1800 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1800 800 0 1 {name=l96 lab=vss}
T {complement} 1920 790 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 960 0 0 {name=Ntlp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 930 0 1 {name=l97 lab=vt}
C {lab_pin.sym} 80 960 0 0 {name=l98 lab=slob}
C {lab_pin.sym} 120 990 0 1 {name=l99 lab=vlo}
C {lab_pin.sym} 120 960 0 1 {name=l100 lab=vdd}
T {TG vlo -> target (gate load only)} 240 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 960 0 0 {name=Ntln model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 930 0 1 {name=l101 lab=vt}
C {lab_pin.sym} 640 960 0 0 {name=l102 lab=slo}
C {lab_pin.sym} 680 990 0 1 {name=l103 lab=vlo}
C {lab_pin.sym} 680 960 0 1 {name=l104 lab=vss}
T {TG} 800 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 960 0 0 {name=Nthp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1240 930 0 1 {name=l105 lab=vt}
C {lab_pin.sym} 1200 960 0 0 {name=l106 lab=shib}
C {lab_pin.sym} 1240 990 0 1 {name=l107 lab=vhi}
C {lab_pin.sym} 1240 960 0 1 {name=l108 lab=vdd}
T {TG vhi -> target} 1360 950 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 960 0 0 {name=Nthn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 930 0 1 {name=l109 lab=vt}
C {lab_pin.sym} 1760 960 0 0 {name=l110 lab=shi}
C {lab_pin.sym} 1800 990 0 1 {name=l111 lab=vhi}
C {lab_pin.sym} 1800 960 0 1 {name=l112 lab=vss}
T {TG} 1920 950 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1120 0 0 {name=Ntmp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1090 0 1 {name=l113 lab=vt}
C {lab_pin.sym} 80 1120 0 0 {name=l114 lab=smidb}
C {lab_pin.sym} 120 1150 0 1 {name=l115 lab=vmid}
C {lab_pin.sym} 120 1120 0 1 {name=l116 lab=vdd}
T {TG vmid -> target} 240 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1120 0 0 {name=Ntmn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 680 1090 0 1 {name=l117 lab=vt}
C {lab_pin.sym} 640 1120 0 0 {name=l118 lab=smid}
C {lab_pin.sym} 680 1150 0 1 {name=l119 lab=vmid}
C {lab_pin.sym} 680 1120 0 1 {name=l120 lab=vss}
T {TG} 800 1110 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1120 0 0 {name=Nbs model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1240 1090 0 1 {name=l121 lab=rt}
C {lab_pin.sym} 1200 1120 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 1240 1150 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1240 1120 0 1 {name=l124 lab=vdd}
T {en switch} 1360 1110 0 0 0.15 0.15 {}
C {res.sym} 1780 1120 0 0 {name=Rb value="\{20k*rspread\}" m=1}
C {lab_pin.sym} 1780 1090 0 1 {name=l125 lab=rt}
C {lab_pin.sym} 1780 1150 0 1 {name=l126 lab=nbn}
T {(vdd - Vgs) / R ~ 20 uA} 1920 1110 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1280 0 0 {name=Nbd model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 120 1250 0 1 {name=l127 lab=nbn}
C {lab_pin.sym} 80 1280 0 0 {name=l128 lab=nbn}
C {lab_pin.sym} 120 1310 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 120 1280 0 1 {name=l130 lab=vss}
T {NMOS bias diode} 240 1270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1280 0 0 {name=Nbm model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 680 1250 0 1 {name=l131 lab=pbp}
C {lab_pin.sym} 640 1280 0 0 {name=l132 lab=nbn}
C {lab_pin.sym} 680 1310 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 680 1280 0 1 {name=l134 lab=vss}
T {copy for the PMOS bias} 800 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1280 0 0 {name=Nbp model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1240 1250 0 1 {name=l135 lab=pbp}
C {lab_pin.sym} 1200 1280 0 0 {name=l136 lab=pbp}
C {lab_pin.sym} 1240 1310 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1240 1280 0 1 {name=l138 lab=vdd}
T {PMOS bias diode} 1360 1270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 1280 0 0 {name=Nbo model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 1250 0 1 {name=l139 lab=nbn}
C {lab_pin.sym} 1760 1280 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1800 1310 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1800 1280 0 1 {name=l142 lab=vss}
T {en low: NMOS bias to vss} 1920 1270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1440 0 0 {name=Nbo2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1410 0 1 {name=l143 lab=pbp}
C {lab_pin.sym} 80 1440 0 0 {name=l144 lab=en}
C {lab_pin.sym} 120 1470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 120 1440 0 1 {name=l146 lab=vdd}
T {en low: PMOS bias to vdd} 240 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1440 0 0 {name=Na model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 680 1410 0 1 {name=l147 lab=an}
C {lab_pin.sym} 640 1440 0 0 {name=l148 lab=vcp}
C {lab_pin.sym} 680 1470 0 1 {name=l149 lab=tn}
C {lab_pin.sym} 680 1440 0 1 {name=l150 lab=vss}
T {N pair (lvt, dense: Vgs ~ 0.33 V keeps tn low and the pair saturated up to 0.52 V)} 800 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 1440 0 0 {name=Nb model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1240 1410 0 1 {name=l151 lab=o1}
C {lab_pin.sym} 1200 1440 0 0 {name=l152 lab=vt}
C {lab_pin.sym} 1240 1470 0 1 {name=l153 lab=tn}
C {lab_pin.sym} 1240 1440 0 1 {name=l154 lab=vss}
T {N pair} 1360 1430 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 1440 0 0 {name=Ntn model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 1800 1410 0 1 {name=l155 lab=tn}
C {lab_pin.sym} 1760 1440 0 0 {name=l156 lab=nbn}
C {lab_pin.sym} 1800 1470 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1800 1440 0 1 {name=l158 lab=vss}
T {40 uA tail (2x the 20 uA bias diode)} 1920 1430 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1600 0 0 {name=Nla model=pmos_lvt l=84n nfin=8}
C {lab_pin.sym} 120 1570 0 1 {name=l159 lab=an}
C {lab_pin.sym} 80 1600 0 0 {name=l160 lab=an}
C {lab_pin.sym} 120 1630 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 120 1600 0 1 {name=l162 lab=vdd}
T {mirror: diode Vsg ~ 0.34 V puts an near o1's rest (~0.36 V): equal pair Vds, no systematic offset} 240 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 1600 0 0 {name=Nlb model=pmos_lvt l=84n nfin=8}
C {lab_pin.sym} 680 1570 0 1 {name=l163 lab=o1}
C {lab_pin.sym} 640 1600 0 0 {name=l164 lab=an}
C {lab_pin.sym} 680 1630 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 680 1600 0 1 {name=l166 lab=vdd}
T {mirror out} 800 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 1600 0 0 {name=Npa model=pmos_lvt l=84n nfin=8}
C {lab_pin.sym} 1240 1570 0 1 {name=l167 lab=ap}
C {lab_pin.sym} 1200 1600 0 0 {name=l168 lab=vcp}
C {lab_pin.sym} 1240 1630 0 1 {name=l169 lab=tp}
C {lab_pin.sym} 1240 1600 0 1 {name=l170 lab=vdd}
T {P pair, mirror side (lvt: Vsg ~ 0.3 V lifts tp, so the pair stays saturated at 0.19 V inputs)} 1360 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1600 0 0 {name=Npb model=pmos_lvt l=84n nfin=8}
C {lab_pin.sym} 1800 1570 0 1 {name=l171 lab=o1}
C {lab_pin.sym} 1760 1600 0 0 {name=l172 lab=vt}
C {lab_pin.sym} 1800 1630 0 1 {name=l173 lab=tp}
C {lab_pin.sym} 1800 1600 0 1 {name=l174 lab=vdd}
T {P pair} 1920 1590 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1760 0 0 {name=Ntp model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 120 1730 0 1 {name=l175 lab=tp}
C {lab_pin.sym} 80 1760 0 0 {name=l176 lab=pbp}
C {lab_pin.sym} 120 1790 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 120 1760 0 1 {name=l178 lab=vdd}
T {40 uA tail} 240 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1760 0 0 {name=Nma model=nmos_rvt l=42n nfin=16}
C {lab_pin.sym} 680 1730 0 1 {name=l179 lab=ap}
C {lab_pin.sym} 640 1760 0 0 {name=l180 lab=ap}
C {lab_pin.sym} 680 1790 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 680 1760 0 1 {name=l182 lab=vss}
T {mirror: rvt diode at ~0.36 V, near o1's rest, for the same reason} 800 1750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 1760 0 0 {name=Nmb model=nmos_rvt l=42n nfin=16}
C {lab_pin.sym} 1240 1730 0 1 {name=l183 lab=o1}
C {lab_pin.sym} 1200 1760 0 0 {name=l184 lab=ap}
C {lab_pin.sym} 1240 1790 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1240 1760 0 1 {name=l186 lab=vss}
T {mirror out} 1360 1750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1760 0 0 {name=Nof model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1800 1730 0 1 {name=l187 lab=o1}
C {lab_pin.sym} 1760 1760 0 0 {name=l188 lab=en}
C {lab_pin.sym} 1800 1790 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1800 1760 0 1 {name=l190 lab=vdd}
T {en low: o1 high, output PMOS off} 1920 1750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 1920 0 0 {name=Nop model=pmos_lvt l=21n nfin=256}
C {lab_pin.sym} 120 1890 0 1 {name=l191 lab=vo}
C {lab_pin.sym} 80 1920 0 0 {name=l192 lab=o1}
C {lab_pin.sym} 120 1950 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 120 1920 0 1 {name=l194 lab=vdd}
T {output PMOS: sources 0.36 mA with o1 a few tens of mV off its rest} 240 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 1920 0 0 {name=Non model=nmos_lvt l=21n nfin=160}
C {lab_pin.sym} 680 1890 0 1 {name=l195 lab=vo}
C {lab_pin.sym} 640 1920 0 0 {name=l196 lab=o1}
C {lab_pin.sym} 680 1950 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l198 lab=vss}
T {output NMOS} 800 1910 0 0 0.15 0.15 {}
C {capa.sym} 1220 1920 0 0 {name=Cc value="\{0.8p*cspread\}" m=1}
C {lab_pin.sym} 1220 1890 0 1 {name=l199 lab=o1}
C {lab_pin.sym} 1220 1950 0 1 {name=l200 lab=vo}
T {Miller compensation} 1360 1910 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1780 1920 0 0 {name=Nsp model=pmos_rvt l=21n nfin=64}
C {lab_pin.sym} 1800 1890 0 1 {name=l201 lab=vcp}
C {lab_pin.sym} 1760 1920 0 0 {name=l202 lab=enb}
C {lab_pin.sym} 1800 1950 0 1 {name=l203 lab=vo}
C {lab_pin.sym} 1800 1920 0 1 {name=l204 lab=vdd}
T {output switch (rvt: low leakage while released)} 1920 1910 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 2080 0 0 {name=Nsn model=nmos_rvt l=21n nfin=64}
C {lab_pin.sym} 120 2050 0 1 {name=l205 lab=vcp}
C {lab_pin.sym} 80 2080 0 0 {name=l206 lab=en}
C {lab_pin.sym} 120 2110 0 1 {name=l207 lab=vo}
C {lab_pin.sym} 120 2080 0 1 {name=l208 lab=vss}
T {output switch} 240 2070 0 0 0.15 0.15 {}
C {capa.sym} 660 2080 0 0 {name=Cw_s1b value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2050 0 1 {name=l209 lab=s1b}
C {lab_pin.sym} 660 2110 0 1 {name=l210 lab=vss}
T {wire load of the net} 800 2070 0 0 0.15 0.15 {}
C {capa.sym} 1220 2080 0 0 {name=Cw_sel1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2050 0 1 {name=l211 lab=sel1}
C {lab_pin.sym} 1220 2110 0 1 {name=l212 lab=vss}
T {wire load of the net} 1360 2070 0 0 0.15 0.15 {}
C {capa.sym} 1780 2080 0 0 {name=Cw_s0b value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2050 0 1 {name=l213 lab=s0b}
C {lab_pin.sym} 1780 2110 0 1 {name=l214 lab=vss}
T {wire load of the net} 1920 2070 0 0 0.15 0.15 {}
C {capa.sym} 100 2240 0 0 {name=Cw_sel0 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 2210 0 1 {name=l215 lab=sel0}
C {lab_pin.sym} 100 2270 0 1 {name=l216 lab=vss}
T {wire load of the net} 240 2230 0 0 0.15 0.15 {}
C {capa.sym} 660 2240 0 0 {name=Cw_enb value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2210 0 1 {name=l217 lab=enb}
C {lab_pin.sym} 660 2270 0 1 {name=l218 lab=vss}
T {wire load of the net} 800 2230 0 0 0.15 0.15 {}
C {capa.sym} 1220 2240 0 0 {name=Cw_en value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2210 0 1 {name=l219 lab=en}
C {lab_pin.sym} 1220 2270 0 1 {name=l220 lab=vss}
T {wire load of the net} 1360 2230 0 0 0.15 0.15 {}
C {capa.sym} 1780 2240 0 0 {name=Cw_k1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2210 0 1 {name=l221 lab=k1}
C {lab_pin.sym} 1780 2270 0 1 {name=l222 lab=vss}
T {wire load of the net} 1920 2230 0 0 0.15 0.15 {}
C {capa.sym} 100 2400 0 0 {name=Cw_slo value="\{cwire\}" m=1}
C {lab_pin.sym} 100 2370 0 1 {name=l223 lab=slo}
C {lab_pin.sym} 100 2430 0 1 {name=l224 lab=vss}
T {wire load of the net} 240 2390 0 0 0.15 0.15 {}
C {capa.sym} 660 2400 0 0 {name=Cw_k2 value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2370 0 1 {name=l225 lab=k2}
C {lab_pin.sym} 660 2430 0 1 {name=l226 lab=vss}
T {wire load of the net} 800 2390 0 0 0.15 0.15 {}
C {capa.sym} 1220 2400 0 0 {name=Cw_shi value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2370 0 1 {name=l227 lab=shi}
C {lab_pin.sym} 1220 2430 0 1 {name=l228 lab=vss}
T {wire load of the net} 1360 2390 0 0 0.15 0.15 {}
C {capa.sym} 1780 2400 0 0 {name=Cw_k3 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2370 0 1 {name=l229 lab=k3}
C {lab_pin.sym} 1780 2430 0 1 {name=l230 lab=vss}
T {wire load of the net} 1920 2390 0 0 0.15 0.15 {}
C {capa.sym} 100 2560 0 0 {name=Cw_smid value="\{cwire\}" m=1}
C {lab_pin.sym} 100 2530 0 1 {name=l231 lab=smid}
C {lab_pin.sym} 100 2590 0 1 {name=l232 lab=vss}
T {wire load of the net} 240 2550 0 0 0.15 0.15 {}
C {capa.sym} 660 2560 0 0 {name=Cw_slob value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2530 0 1 {name=l233 lab=slob}
C {lab_pin.sym} 660 2590 0 1 {name=l234 lab=vss}
T {wire load of the net} 800 2550 0 0 0.15 0.15 {}
C {capa.sym} 1220 2560 0 0 {name=Cw_shib value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2530 0 1 {name=l235 lab=shib}
C {lab_pin.sym} 1220 2590 0 1 {name=l236 lab=vss}
T {wire load of the net} 1360 2550 0 0 0.15 0.15 {}
C {capa.sym} 1780 2560 0 0 {name=Cw_smidb value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2530 0 1 {name=l237 lab=smidb}
C {lab_pin.sym} 1780 2590 0 1 {name=l238 lab=vss}
T {wire load of the net} 1920 2550 0 0 0.15 0.15 {}
C {capa.sym} 100 2720 0 0 {name=Cw_vt value="\{cwire\}" m=1}
C {lab_pin.sym} 100 2690 0 1 {name=l239 lab=vt}
C {lab_pin.sym} 100 2750 0 1 {name=l240 lab=vss}
T {wire load of the net} 240 2710 0 0 0.15 0.15 {}
C {capa.sym} 660 2720 0 0 {name=Cw_vlo value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2690 0 1 {name=l241 lab=vlo}
C {lab_pin.sym} 660 2750 0 1 {name=l242 lab=vss}
T {wire load of the net} 800 2710 0 0 0.15 0.15 {}
C {capa.sym} 1220 2720 0 0 {name=Cw_vhi value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2690 0 1 {name=l243 lab=vhi}
C {lab_pin.sym} 1220 2750 0 1 {name=l244 lab=vss}
T {wire load of the net} 1360 2710 0 0 0.15 0.15 {}
C {capa.sym} 1780 2720 0 0 {name=Cw_vmid value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2690 0 1 {name=l245 lab=vmid}
C {lab_pin.sym} 1780 2750 0 1 {name=l246 lab=vss}
T {wire load of the net} 1920 2710 0 0 0.15 0.15 {}
C {capa.sym} 100 2880 0 0 {name=Cw_rt value="\{cwire\}" m=1}
C {lab_pin.sym} 100 2850 0 1 {name=l247 lab=rt}
C {lab_pin.sym} 100 2910 0 1 {name=l248 lab=vss}
T {wire load of the net} 240 2870 0 0 0.15 0.15 {}
C {capa.sym} 660 2880 0 0 {name=Cw_nbn value="\{cwire\}" m=1}
C {lab_pin.sym} 660 2850 0 1 {name=l249 lab=nbn}
C {lab_pin.sym} 660 2910 0 1 {name=l250 lab=vss}
T {wire load of the net} 800 2870 0 0 0.15 0.15 {}
C {capa.sym} 1220 2880 0 0 {name=Cw_pbp value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 2850 0 1 {name=l251 lab=pbp}
C {lab_pin.sym} 1220 2910 0 1 {name=l252 lab=vss}
T {wire load of the net} 1360 2870 0 0 0.15 0.15 {}
C {capa.sym} 1780 2880 0 0 {name=Cw_an value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 2850 0 1 {name=l253 lab=an}
C {lab_pin.sym} 1780 2910 0 1 {name=l254 lab=vss}
T {wire load of the net} 1920 2870 0 0 0.15 0.15 {}
C {capa.sym} 100 3040 0 0 {name=Cw_vcp value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3010 0 1 {name=l255 lab=vcp}
C {lab_pin.sym} 100 3070 0 1 {name=l256 lab=vss}
T {wire load of the net} 240 3030 0 0 0.15 0.15 {}
C {capa.sym} 660 3040 0 0 {name=Cw_tn value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3010 0 1 {name=l257 lab=tn}
C {lab_pin.sym} 660 3070 0 1 {name=l258 lab=vss}
T {wire load of the net} 800 3030 0 0 0.15 0.15 {}
C {capa.sym} 1220 3040 0 0 {name=Cw_o1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 3010 0 1 {name=l259 lab=o1}
C {lab_pin.sym} 1220 3070 0 1 {name=l260 lab=vss}
T {wire load of the net} 1360 3030 0 0 0.15 0.15 {}
C {capa.sym} 1780 3040 0 0 {name=Cw_ap value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 3010 0 1 {name=l261 lab=ap}
C {lab_pin.sym} 1780 3070 0 1 {name=l262 lab=vss}
T {wire load of the net} 1920 3030 0 0 0.15 0.15 {}
C {capa.sym} 100 3200 0 0 {name=Cw_tp value="\{cwire\}" m=1}
C {lab_pin.sym} 100 3170 0 1 {name=l263 lab=tp}
C {lab_pin.sym} 100 3230 0 1 {name=l264 lab=vss}
T {wire load of the net} 240 3190 0 0 0.15 0.15 {}
C {capa.sym} 660 3200 0 0 {name=Cw_vo value="\{cwire\}" m=1}
C {lab_pin.sym} 660 3170 0 1 {name=l265 lab=vo}
C {lab_pin.sym} 660 3230 0 1 {name=l266 lab=vss}
T {wire load of the net} 800 3190 0 0 0.15 0.15 {}
