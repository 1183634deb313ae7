v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=dump}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=nb}
C {iopin.sym} -600 -420 0 0 {name=p4 lab=iref}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=vcasp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=vss}
T {N PAIR AND ITS MIRROR} -300 -560 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 -400 2 1 {name=Nl2a[1:8] model=pmos_lvt l=126n nfin=3}
N 20 -400 40 -400 {lab=vdd}
C {lab_pin.sym} 40 -400 0 1 {name=l1 lab=vdd}
C {asap7/pfet.sym} 300 -400 2 1 {name=Nl2b[1:8] model=pmos_lvt l=126n nfin=3}
N 320 -400 340 -400 {lab=vdd}
C {lab_pin.sym} 340 -400 0 1 {name=l2 lab=vdd}
C {asap7/nfet.sym} 0 -250 0 0 {name=Na2[1:8] model=nmos_slvt l=42n nfin=1}
N 20 -250 40 -250 {lab=vss}
C {lab_pin.sym} 40 -250 0 1 {name=l3 lab=vss}
C {asap7/nfet.sym} 300 -250 0 0 {name=Nb2[1:8] model=nmos_slvt l=42n nfin=1}
N 320 -250 340 -250 {lab=vss}
C {lab_pin.sym} 340 -250 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 150 -150 0 0 {name=Nt2 model=nmos_lvt l=21n nfin=16}
N 170 -150 190 -150 {lab=vss}
C {lab_pin.sym} 190 -150 0 1 {name=l5 lab=vss}
N -60 -460 20 -460 {lab=vdd}
C {lab_pin.sym} -60 -460 0 0 {name=l6 lab=vdd}
N 20 -460 320 -460 {lab=vdd}
N 20 -460 20 -430 {lab=vdd}
N 320 -460 320 -430 {lab=vdd}
N 20 -370 20 -330 {lab=a2n}
N 20 -330 20 -280 {lab=a2n}
N -20 -400 -40 -400 {lab=a2n}
N -40 -400 -40 -330 {lab=a2n}
N -40 -330 20 -330 {lab=a2n}
N 20 -330 240 -330 {lab=a2n}
N 240 -330 240 -400 {lab=a2n}
N 240 -400 280 -400 {lab=a2n}
N 320 -370 320 -330 {lab=bo}
N 320 -330 320 -280 {lab=bo}
N 320 -330 500 -330 {lab=bo}
N -20 -250 -60 -250 {lab=dump}
C {lab_pin.sym} -60 -250 0 0 {name=l7 lab=dump}
N 280 -250 260 -250 {lab=vcp}
C {lab_pin.sym} 260 -250 0 0 {name=l8 lab=vcp}
N 20 -220 20 -200 {lab=t2n}
N 320 -220 320 -200 {lab=t2n}
N 20 -200 170 -200 {lab=t2n}
N 170 -200 320 -200 {lab=t2n}
N 170 -200 170 -180 {lab=t2n}
N 130 -150 100 -150 {lab=nb}
C {lab_pin.sym} 100 -150 0 0 {name=l9 lab=nb}
N 170 -120 170 -100 {lab=vss}
C {lab_pin.sym} 170 -100 0 1 {name=l10 lab=vss}
T {diodes, l=126n and 3 fins: 0.8 uA a fin, lower gm/Id than the pair, so the loads} 360 -455 0 0 0.15 0.15 {}
T {take less of the offset than the pair; eight instances a side} 360 -435 0 0 0.15 0.15 {}
T {inputs: eight 1-fin instances a side (8 mV each, 2.8 mV a side)} 360 -265 0 0 0.15 0.15 {}
T {slvt in weak inversion, gm/Id high against the loads} 360 -245 0 0 0.15 0.15 {}
T {tail, 4 x the nb diode: 40 uA} 200 -130 0 0 0.15 0.15 {}
T {P PAIR AND ITS MIRROR} -300 -40 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 150 50 2 1 {name=Npt2 model=pmos_lvt l=21n nfin=20}
N 170 50 190 50 {lab=vdd}
C {lab_pin.sym} 190 50 0 1 {name=l11 lab=vdd}
C {asap7/pfet.sym} 0 150 2 1 {name=Npa2[1:8] model=pmos_slvt l=42n nfin=1}
N 20 150 40 150 {lab=vdd}
C {lab_pin.sym} 40 150 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} 300 150 2 1 {name=Npb2[1:8] model=pmos_slvt l=42n nfin=1}
N 320 150 340 150 {lab=vdd}
C {lab_pin.sym} 340 150 0 1 {name=l13 lab=vdd}
C {asap7/nfet.sym} 0 300 0 0 {name=Nm2a[1:8] model=nmos_lvt l=126n nfin=1}
N 20 300 40 300 {lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l14 lab=vss}
C {asap7/nfet.sym} 300 300 0 0 {name=Nm2b[1:8] model=nmos_lvt l=126n nfin=1}
N 320 300 340 300 {lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l15 lab=vss}
N 170 20 170 0 {lab=vdd}
C {lab_pin.sym} 170 0 0 1 {name=l16 lab=vdd}
N 130 50 100 50 {lab=iref}
C {lab_pin.sym} 100 50 0 0 {name=l17 lab=iref}
N 170 80 170 100 {lab=t2p}
N 20 120 20 100 {lab=t2p}
N 320 120 320 100 {lab=t2p}
N 20 100 170 100 {lab=t2p}
N 170 100 320 100 {lab=t2p}
N -20 150 -60 150 {lab=dump}
C {lab_pin.sym} -60 150 0 0 {name=l18 lab=dump}
N 280 150 260 150 {lab=vcp}
C {lab_pin.sym} 260 150 0 0 {name=l19 lab=vcp}
N 20 180 20 230 {lab=a2p}
N 20 230 20 270 {lab=a2p}
N -20 300 -40 300 {lab=a2p}
N -40 300 -40 230 {lab=a2p}
N -40 230 20 230 {lab=a2p}
N 20 230 240 230 {lab=a2p}
N 240 230 240 300 {lab=a2p}
N 240 300 280 300 {lab=a2p}
N 320 180 320 230 {lab=bo}
N 320 230 320 270 {lab=bo}
N 320 230 500 230 {lab=bo}
N 20 330 20 360 {lab=vss}
N 320 330 320 360 {lab=vss}
N 20 360 320 360 {lab=vss}
N 320 360 320 380 {lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=l20 lab=vss}
T {tail from iref, about 20 uA: senses dump below 0.3 V, where the N pair fades} 200 30 0 0 0.15 0.15 {}
T {inputs: eight 1-fin instances a side, as the N pair} 360 135 0 0 0.15 0.15 {}
T {diodes, l=126n and 1 fin: about 1.2 uA a fin, eight instances a side} 360 285 0 0 0.15 0.15 {}
T {OUTPUT: FIXED SOURCE, SINK ON bo} 700 -560 0 0 0.25 0.25 {}
N 500 -330 500 -100 {lab=bo}
N 500 -100 500 0 {lab=bo}
N 500 0 500 230 {lab=bo}
C {asap7/pfet.sym} 800 -400 2 1 {name=Nos model=pmos_lvt l=42n nfin=960}
N 820 -400 840 -400 {lab=vdd}
C {lab_pin.sym} 840 -400 0 1 {name=l21 lab=vdd}
C {asap7/pfet.sym} 800 -300 2 1 {name=Nosc model=pmos_lvt l=42n nfin=256}
N 820 -300 840 -300 {lab=vdd}
C {lab_pin.sym} 840 -300 0 1 {name=l22 lab=vdd}
C {asap7/nfet.sym} 800 0 0 0 {name=Nok model=nmos_lvt l=42n nfin=192}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l23 lab=vss}
N 820 -430 820 -460 {lab=vdd}
C {lab_pin.sym} 820 -460 0 1 {name=l24 lab=vdd}
N 780 -400 760 -400 {lab=iref}
C {lab_pin.sym} 760 -400 0 0 {name=l25 lab=iref}
N 820 -370 820 -330 {lab=ys}
N 780 -300 760 -300 {lab=vcasp}
C {lab_pin.sym} 760 -300 0 0 {name=l26 lab=vcasp}
N 820 -270 820 -100 {lab=dump}
N 820 -100 820 -30 {lab=dump}
N 500 0 780 0 {lab=bo}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l27 lab=vss}
C {capa.sym} 650 -100 1 0 {name=Cc value="\{0.25p*cspread\}" m=1}
N 500 -100 620 -100 {lab=bo}
N 680 -100 820 -100 {lab=dump}
C {capa.sym} 950 -70 0 0 {name=Cdump value="\{8p*cspread\}" m=1}
N 820 -100 950 -100 {lab=dump}
N 950 -100 1050 -100 {lab=dump}
C {lab_pin.sym} 1050 -100 0 1 {name=l28 lab=dump}
N 950 -40 950 -10 {lab=vss}
C {lab_pin.sym} 950 -10 0 1 {name=l29 lab=vss}
T {16 I_u (960 uA) from iref: sources Icp while the up side is steered to vcp} 900 -420 0 0 0.15 0.15 {}
T {cascode: keeps dump's swing off iref} 900 -320 0 0 0.15 0.15 {}
T {sink: 960 uA plus the idle up excess, more in a down pulse;} 900 20 0 0 0.15 0.15 {}
T {bo near 0.39 V at ss, where both pairs' output devices stay saturated} 900 40 0 0 0.15 0.15 {}
T {Miller: dominant pole at bo; 0.25 pF keeps the loop fast after a pulse} 560 -160 0 0 0.15 0.15 {}
T {8 pF holds dump through a pulse and sets the second pole} 990 -60 0 0 0.15 0.15 {}
C {lab_wire.sym} 20 -330 0 0 {name=l30 sig_type=std_logic lab=a2n}
C {lab_wire.sym} 500 -100 0 0 {name=l31 sig_type=std_logic lab=bo}
C {lab_wire.sym} 170 -200 0 0 {name=l32 sig_type=std_logic lab=t2n}
C {lab_wire.sym} 170 100 0 0 {name=l33 sig_type=std_logic lab=t2p}
C {lab_wire.sym} 20 230 0 0 {name=l34 sig_type=std_logic lab=a2p}
C {lab_wire.sym} 820 -330 0 0 {name=l35 sig_type=std_logic lab=ys}
T {WIRE LOADS} 1400 -560 0 0 0.25 0.25 {}
C {capa.sym} 1450 -440 0 0 {name=Cw_a2n value="\{cwire\}" m=1}
N 1450 -470 1450 -490 {lab=a2n}
C {lab_pin.sym} 1450 -490 0 1 {name=l36 lab=a2n}
N 1450 -410 1450 -390 {lab=vss}
C {lab_pin.sym} 1450 -390 0 1 {name=l37 lab=vss}
C {capa.sym} 1450 -300 0 0 {name=Cw_t2n value="\{cwire\}" m=1}
N 1450 -330 1450 -350 {lab=t2n}
C {lab_pin.sym} 1450 -350 0 1 {name=l38 lab=t2n}
N 1450 -270 1450 -250 {lab=vss}
C {lab_pin.sym} 1450 -250 0 1 {name=l39 lab=vss}
C {capa.sym} 1450 -160 0 0 {name=Cw_a2p value="\{cwire\}" m=1}
N 1450 -190 1450 -210 {lab=a2p}
C {lab_pin.sym} 1450 -210 0 1 {name=l40 lab=a2p}
N 1450 -130 1450 -110 {lab=vss}
C {lab_pin.sym} 1450 -110 0 1 {name=l41 lab=vss}
C {capa.sym} 1450 -20 0 0 {name=Cw_t2p value="\{cwire\}" m=1}
N 1450 -50 1450 -70 {lab=t2p}
C {lab_pin.sym} 1450 -70 0 1 {name=l42 lab=t2p}
N 1450 10 1450 30 {lab=vss}
C {lab_pin.sym} 1450 30 0 1 {name=l43 lab=vss}
C {capa.sym} 1450 120 0 0 {name=Cw_bo value="\{cwire\}" m=1}
N 1450 90 1450 70 {lab=bo}
C {lab_pin.sym} 1450 70 0 1 {name=l44 lab=bo}
N 1450 150 1450 170 {lab=vss}
C {lab_pin.sym} 1450 170 0 1 {name=l45 lab=vss}
C {capa.sym} 1450 260 0 0 {name=Cw_ys value="\{cwire\}" m=1}
N 1450 230 1450 210 {lab=ys}
C {lab_pin.sym} 1450 210 0 1 {name=l46 lab=ys}
N 1450 290 1450 310 {lab=vss}
C {lab_pin.sym} 1450 310 0 1 {name=l47 lab=vss}
