v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_dump: holds the pump's dump node at vcp. A rail-to-rail first stage (N and P pairs, each input device in four} 1100 500 0 0 0.2 0.2 {}
T {fingers against the 8 mV per-instance offset) drives the sink Nok; Nos-Nosc source a fixed 8 I_u, so the} 1100 540 0 0 0.2 0.2 {}
T {buffer sources the idle down excess up to 480 uA and sinks any up excess. Cc splits the poles against Cdump.} 1100 580 0 0 0.2 0.2 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=dump}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=nb}
C {iopin.sym} -600 -420 0 0 {name=p4 lab=iref}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=vcasp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=vss}
T {N PAIR AND ITS MIRROR} -450 -60 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 -560 2 1 {name=Nl2a_0 model=pmos_lvt l=126n nfin=6}
N -20 -560 -40 -560 {lab=a2n}
N 20 -530 60 -530 {lab=a2n}
N 20 -590 90 -590 {lab=vdd}
N 20 -560 40 -560 {lab=vdd}
C {lab_pin.sym} 40 -560 0 1 {name=l1 lab=vdd}
C {asap7/pfet.sym} 0 -470 2 1 {name=Nl2a_1 model=pmos_lvt l=126n nfin=6}
N -20 -470 -40 -470 {lab=a2n}
N 20 -440 60 -440 {lab=a2n}
N 20 -500 90 -500 {lab=vdd}
N 20 -470 40 -470 {lab=vdd}
C {lab_pin.sym} 40 -470 0 1 {name=l2 lab=vdd}
C {asap7/pfet.sym} 0 -380 2 1 {name=Nl2a_2 model=pmos_lvt l=126n nfin=6}
N -20 -380 -40 -380 {lab=a2n}
N 20 -350 60 -350 {lab=a2n}
N 20 -410 90 -410 {lab=vdd}
N 20 -380 40 -380 {lab=vdd}
C {lab_pin.sym} 40 -380 0 1 {name=l3 lab=vdd}
C {asap7/pfet.sym} 0 -290 2 1 {name=Nl2a_3 model=pmos_lvt l=126n nfin=6}
N -20 -290 -40 -290 {lab=a2n}
N 20 -260 60 -260 {lab=a2n}
N 20 -320 90 -320 {lab=vdd}
N 20 -290 40 -290 {lab=vdd}
C {lab_pin.sym} 40 -290 0 1 {name=l4 lab=vdd}
N -40 -560 -40 -470 {lab=a2n}
N 60 -530 60 -440 {lab=a2n}
N 90 -590 90 -500 {lab=vdd}
N -40 -470 -40 -380 {lab=a2n}
N 60 -440 60 -350 {lab=a2n}
N 90 -500 90 -410 {lab=vdd}
N -40 -380 -40 -290 {lab=a2n}
N 60 -350 60 -260 {lab=a2n}
N 90 -410 90 -320 {lab=vdd}
T {diode, l=126n: low gm/Id keeps the load share of the offset small} 130 -540 0 0 0.15 0.15 {}
T {finger 2 of 4} 130 -450 0 0 0.15 0.15 {}
T {finger 3 of 4} 130 -360 0 0 0.15 0.15 {}
T {finger 4 of 4} 130 -270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 -560 2 1 {name=Nl2b_0 model=pmos_lvt l=126n nfin=6}
N 580 -560 560 -560 {lab=a2n}
N 620 -530 660 -530 {lab=bo}
N 620 -590 690 -590 {lab=vdd}
N 620 -560 640 -560 {lab=vdd}
C {lab_pin.sym} 640 -560 0 1 {name=l5 lab=vdd}
C {asap7/pfet.sym} 600 -470 2 1 {name=Nl2b_1 model=pmos_lvt l=126n nfin=6}
N 580 -470 560 -470 {lab=a2n}
N 620 -440 660 -440 {lab=bo}
N 620 -500 690 -500 {lab=vdd}
N 620 -470 640 -470 {lab=vdd}
C {lab_pin.sym} 640 -470 0 1 {name=l6 lab=vdd}
C {asap7/pfet.sym} 600 -380 2 1 {name=Nl2b_2 model=pmos_lvt l=126n nfin=6}
N 580 -380 560 -380 {lab=a2n}
N 620 -350 660 -350 {lab=bo}
N 620 -410 690 -410 {lab=vdd}
N 620 -380 640 -380 {lab=vdd}
C {lab_pin.sym} 640 -380 0 1 {name=l7 lab=vdd}
C {asap7/pfet.sym} 600 -290 2 1 {name=Nl2b_3 model=pmos_lvt l=126n nfin=6}
N 580 -290 560 -290 {lab=a2n}
N 620 -260 660 -260 {lab=bo}
N 620 -320 690 -320 {lab=vdd}
N 620 -290 640 -290 {lab=vdd}
C {lab_pin.sym} 640 -290 0 1 {name=l8 lab=vdd}
N 560 -560 560 -470 {lab=a2n}
N 660 -530 660 -440 {lab=bo}
N 690 -590 690 -500 {lab=vdd}
N 560 -470 560 -380 {lab=a2n}
N 660 -440 660 -350 {lab=bo}
N 690 -500 690 -410 {lab=vdd}
N 560 -380 560 -290 {lab=a2n}
N 660 -350 660 -260 {lab=bo}
N 690 -410 690 -320 {lab=vdd}
T {mirror output into bo} 730 -540 0 0 0.15 0.15 {}
T {finger 2 of 4} 730 -450 0 0 0.15 0.15 {}
T {finger 3 of 4} 730 -360 0 0 0.15 0.15 {}
T {finger 4 of 4} 730 -270 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 -120 0 0 {name=Na2_0 model=nmos_slvt l=42n nfin=2}
N -20 -120 -40 -120 {lab=dump}
N 20 -150 60 -150 {lab=a2n}
N 20 -90 90 -90 {lab=t2n}
N 20 -120 40 -120 {lab=vss}
C {lab_pin.sym} 40 -120 0 1 {name=l9 lab=vss}
C {asap7/nfet.sym} 0 -30 0 0 {name=Na2_1 model=nmos_slvt l=42n nfin=2}
N -20 -30 -40 -30 {lab=dump}
N 20 -60 60 -60 {lab=a2n}
N 20 0 90 0 {lab=t2n}
N 20 -30 40 -30 {lab=vss}
C {lab_pin.sym} 40 -30 0 1 {name=l10 lab=vss}
C {asap7/nfet.sym} 0 60 0 0 {name=Na2_2 model=nmos_slvt l=42n nfin=2}
N -20 60 -40 60 {lab=dump}
N 20 30 60 30 {lab=a2n}
N 20 90 90 90 {lab=t2n}
N 20 60 40 60 {lab=vss}
C {lab_pin.sym} 40 60 0 1 {name=l11 lab=vss}
C {asap7/nfet.sym} 0 150 0 0 {name=Na2_3 model=nmos_slvt l=42n nfin=2}
N -20 150 -40 150 {lab=dump}
N 20 120 60 120 {lab=a2n}
N 20 180 90 180 {lab=t2n}
N 20 150 40 150 {lab=vss}
C {lab_pin.sym} 40 150 0 1 {name=l12 lab=vss}
N -40 -120 -40 -30 {lab=dump}
N 60 -150 60 -60 {lab=a2n}
N 90 -90 90 0 {lab=t2n}
N -40 -30 -40 60 {lab=dump}
N 60 -60 60 30 {lab=a2n}
N 90 0 90 90 {lab=t2n}
N -40 60 -40 150 {lab=dump}
N 60 30 60 120 {lab=a2n}
N 90 90 90 180 {lab=t2n}
T {senses dump; four fingers average the offset} 130 -100 0 0 0.15 0.15 {}
T {finger 2 of 4} 130 -10 0 0 0.15 0.15 {}
T {finger 3 of 4} 130 80 0 0 0.15 0.15 {}
T {finger 4 of 4} 130 170 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 -120 0 0 {name=Nb2_0 model=nmos_slvt l=42n nfin=2}
N 580 -120 560 -120 {lab=vcp}
N 620 -150 660 -150 {lab=bo}
N 620 -90 690 -90 {lab=t2n}
N 620 -120 640 -120 {lab=vss}
C {lab_pin.sym} 640 -120 0 1 {name=l13 lab=vss}
C {asap7/nfet.sym} 600 -30 0 0 {name=Nb2_1 model=nmos_slvt l=42n nfin=2}
N 580 -30 560 -30 {lab=vcp}
N 620 -60 660 -60 {lab=bo}
N 620 0 690 0 {lab=t2n}
N 620 -30 640 -30 {lab=vss}
C {lab_pin.sym} 640 -30 0 1 {name=l14 lab=vss}
C {asap7/nfet.sym} 600 60 0 0 {name=Nb2_2 model=nmos_slvt l=42n nfin=2}
N 580 60 560 60 {lab=vcp}
N 620 30 660 30 {lab=bo}
N 620 90 690 90 {lab=t2n}
N 620 60 640 60 {lab=vss}
C {lab_pin.sym} 640 60 0 1 {name=l15 lab=vss}
C {asap7/nfet.sym} 600 150 0 0 {name=Nb2_3 model=nmos_slvt l=42n nfin=2}
N 580 150 560 150 {lab=vcp}
N 620 120 660 120 {lab=bo}
N 620 180 690 180 {lab=t2n}
N 620 150 640 150 {lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l16 lab=vss}
N 560 -120 560 -30 {lab=vcp}
N 660 -150 660 -60 {lab=bo}
N 690 -90 690 0 {lab=t2n}
N 560 -30 560 60 {lab=vcp}
N 660 -60 660 30 {lab=bo}
N 690 0 690 90 {lab=t2n}
N 560 60 560 150 {lab=vcp}
N 660 30 660 120 {lab=bo}
N 690 90 690 180 {lab=t2n}
T {senses vcp, output side} 730 -100 0 0 0.15 0.15 {}
T {finger 2 of 4} 730 -10 0 0 0.15 0.15 {}
T {finger 3 of 4} 730 80 0 0 0.15 0.15 {}
T {finger 4 of 4} 730 170 0 0 0.15 0.15 {}
N -40 -290 -40 -220 {lab=a2n}
N -40 -220 60 -220 {lab=a2n}
N 60 -260 60 -220 {lab=a2n}
N 60 -220 60 -150 {lab=a2n}
C {lab_wire.sym} 60 -220 0 0 {name=l17 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 560 -250 0 0 {name=l18 lab=a2n}
N 560 -290 560 -250 {lab=a2n}
N 660 -260 660 -150 {lab=bo}
N 90 180 90 240 {lab=t2n}
N 690 180 690 240 {lab=t2n}
N 90 240 400 240 {lab=t2n}
N 400 240 690 240 {lab=t2n}
C {lab_wire.sym} 400 240 0 0 {name=l19 sig_type=std_logic lab=t2n}
C {asap7/nfet.sym} 380 300 0 0 {name=Nt2 model=nmos_lvt l=21n nfin=16}
N 400 240 400 270 {lab=t2n}
N 360 300 330 300 {lab=nb}
C {lab_pin.sym} 330 300 0 0 {name=l20 lab=nb}
N 400 330 400 360 {lab=vss}
C {lab_pin.sym} 400 360 0 1 {name=l21 lab=vss}
N 400 300 420 300 {lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=vss}
T {tail, 4 x the nb diode: 40 uA} 470 320 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 -160 0 0 {name=l23 lab=dump}
N -40 -120 -40 -160 {lab=dump}
C {lab_pin.sym} 560 -160 0 0 {name=l24 lab=vcp}
N 560 -120 560 -160 {lab=vcp}
N 90 -590 90 -630 {lab=vdd}
C {lab_pin.sym} 90 -630 0 1 {name=l25 lab=vdd}
N 690 -590 690 -630 {lab=vdd}
C {lab_pin.sym} 690 -630 0 1 {name=l26 lab=vdd}
T {P PAIR AND ITS MIRROR} -450 900 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 380 640 2 1 {name=Npt2 model=pmos_lvt l=21n nfin=20}
N 400 610 400 580 {lab=vdd}
C {lab_pin.sym} 400 580 0 1 {name=l27 lab=vdd}
N 400 640 420 640 {lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l28 lab=vdd}
N 360 640 330 640 {lab=iref}
C {lab_pin.sym} 330 640 0 0 {name=l29 lab=iref}
T {tail from iref, about 20 uA} 470 660 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 840 2 1 {name=Npa2_0 model=pmos_slvt l=42n nfin=2}
N -20 840 -40 840 {lab=dump}
N 20 870 60 870 {lab=a2p}
N 20 810 90 810 {lab=t2p}
N 20 840 40 840 {lab=vdd}
C {lab_pin.sym} 40 840 0 1 {name=l30 lab=vdd}
C {asap7/pfet.sym} 0 930 2 1 {name=Npa2_1 model=pmos_slvt l=42n nfin=2}
N -20 930 -40 930 {lab=dump}
N 20 960 60 960 {lab=a2p}
N 20 900 90 900 {lab=t2p}
N 20 930 40 930 {lab=vdd}
C {lab_pin.sym} 40 930 0 1 {name=l31 lab=vdd}
C {asap7/pfet.sym} 0 1020 2 1 {name=Npa2_2 model=pmos_slvt l=42n nfin=2}
N -20 1020 -40 1020 {lab=dump}
N 20 1050 60 1050 {lab=a2p}
N 20 990 90 990 {lab=t2p}
N 20 1020 40 1020 {lab=vdd}
C {lab_pin.sym} 40 1020 0 1 {name=l32 lab=vdd}
C {asap7/pfet.sym} 0 1110 2 1 {name=Npa2_3 model=pmos_slvt l=42n nfin=2}
N -20 1110 -40 1110 {lab=dump}
N 20 1140 60 1140 {lab=a2p}
N 20 1080 90 1080 {lab=t2p}
N 20 1110 40 1110 {lab=vdd}
C {lab_pin.sym} 40 1110 0 1 {name=l33 lab=vdd}
N -40 840 -40 930 {lab=dump}
N 60 870 60 960 {lab=a2p}
N 90 810 90 900 {lab=t2p}
N -40 930 -40 1020 {lab=dump}
N 60 960 60 1050 {lab=a2p}
N 90 900 90 990 {lab=t2p}
N -40 1020 -40 1110 {lab=dump}
N 60 1050 60 1140 {lab=a2p}
N 90 990 90 1080 {lab=t2p}
T {senses dump below 0.3 V, where the N pair fades} 130 860 0 0 0.15 0.15 {}
T {finger 2 of 4} 130 950 0 0 0.15 0.15 {}
T {finger 3 of 4} 130 1040 0 0 0.15 0.15 {}
T {finger 4 of 4} 130 1130 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 840 2 1 {name=Npb2_0 model=pmos_slvt l=42n nfin=2}
N 580 840 560 840 {lab=vcp}
N 620 870 660 870 {lab=bo}
N 620 810 690 810 {lab=t2p}
N 620 840 640 840 {lab=vdd}
C {lab_pin.sym} 640 840 0 1 {name=l34 lab=vdd}
C {asap7/pfet.sym} 600 930 2 1 {name=Npb2_1 model=pmos_slvt l=42n nfin=2}
N 580 930 560 930 {lab=vcp}
N 620 960 660 960 {lab=bo}
N 620 900 690 900 {lab=t2p}
N 620 930 640 930 {lab=vdd}
C {lab_pin.sym} 640 930 0 1 {name=l35 lab=vdd}
C {asap7/pfet.sym} 600 1020 2 1 {name=Npb2_2 model=pmos_slvt l=42n nfin=2}
N 580 1020 560 1020 {lab=vcp}
N 620 1050 660 1050 {lab=bo}
N 620 990 690 990 {lab=t2p}
N 620 1020 640 1020 {lab=vdd}
C {lab_pin.sym} 640 1020 0 1 {name=l36 lab=vdd}
C {asap7/pfet.sym} 600 1110 2 1 {name=Npb2_3 model=pmos_slvt l=42n nfin=2}
N 580 1110 560 1110 {lab=vcp}
N 620 1140 660 1140 {lab=bo}
N 620 1080 690 1080 {lab=t2p}
N 620 1110 640 1110 {lab=vdd}
C {lab_pin.sym} 640 1110 0 1 {name=l37 lab=vdd}
N 560 840 560 930 {lab=vcp}
N 660 870 660 960 {lab=bo}
N 690 810 690 900 {lab=t2p}
N 560 930 560 1020 {lab=vcp}
N 660 960 660 1050 {lab=bo}
N 690 900 690 990 {lab=t2p}
N 560 1020 560 1110 {lab=vcp}
N 660 1050 660 1140 {lab=bo}
N 690 990 690 1080 {lab=t2p}
T {senses vcp, output side} 730 860 0 0 0.15 0.15 {}
T {finger 2 of 4} 730 950 0 0 0.15 0.15 {}
T {finger 3 of 4} 730 1040 0 0 0.15 0.15 {}
T {finger 4 of 4} 730 1130 0 0 0.15 0.15 {}
N 90 810 90 750 {lab=t2p}
N 690 810 690 750 {lab=t2p}
N 90 750 400 750 {lab=t2p}
N 400 750 690 750 {lab=t2p}
N 400 670 400 750 {lab=t2p}
C {lab_wire.sym} 400 750 0 0 {name=l38 sig_type=std_logic lab=t2p}
C {lab_pin.sym} -40 800 0 0 {name=l39 lab=dump}
N -40 840 -40 800 {lab=dump}
C {lab_pin.sym} 560 800 0 0 {name=l40 lab=vcp}
N 560 840 560 800 {lab=vcp}
C {asap7/nfet.sym} 0 1320 0 0 {name=Nm2a_0 model=nmos_lvt l=126n nfin=2}
N -20 1320 -40 1320 {lab=a2p}
N 20 1290 60 1290 {lab=a2p}
N 20 1350 90 1350 {lab=vss}
N 20 1320 40 1320 {lab=vss}
C {lab_pin.sym} 40 1320 0 1 {name=l41 lab=vss}
C {asap7/nfet.sym} 0 1410 0 0 {name=Nm2a_1 model=nmos_lvt l=126n nfin=2}
N -20 1410 -40 1410 {lab=a2p}
N 20 1380 60 1380 {lab=a2p}
N 20 1440 90 1440 {lab=vss}
N 20 1410 40 1410 {lab=vss}
C {lab_pin.sym} 40 1410 0 1 {name=l42 lab=vss}
C {asap7/nfet.sym} 0 1500 0 0 {name=Nm2a_2 model=nmos_lvt l=126n nfin=2}
N -20 1500 -40 1500 {lab=a2p}
N 20 1470 60 1470 {lab=a2p}
N 20 1530 90 1530 {lab=vss}
N 20 1500 40 1500 {lab=vss}
C {lab_pin.sym} 40 1500 0 1 {name=l43 lab=vss}
C {asap7/nfet.sym} 0 1590 0 0 {name=Nm2a_3 model=nmos_lvt l=126n nfin=2}
N -20 1590 -40 1590 {lab=a2p}
N 20 1560 60 1560 {lab=a2p}
N 20 1620 90 1620 {lab=vss}
N 20 1590 40 1590 {lab=vss}
C {lab_pin.sym} 40 1590 0 1 {name=l44 lab=vss}
N -40 1320 -40 1410 {lab=a2p}
N 60 1290 60 1380 {lab=a2p}
N 90 1350 90 1440 {lab=vss}
N -40 1410 -40 1500 {lab=a2p}
N 60 1380 60 1470 {lab=a2p}
N 90 1440 90 1530 {lab=vss}
N -40 1500 -40 1590 {lab=a2p}
N 60 1470 60 1560 {lab=a2p}
N 90 1530 90 1620 {lab=vss}
T {diode, long, as the P loads above} 130 1340 0 0 0.15 0.15 {}
T {finger 2 of 4} 130 1430 0 0 0.15 0.15 {}
T {finger 3 of 4} 130 1520 0 0 0.15 0.15 {}
T {finger 4 of 4} 130 1610 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1320 0 0 {name=Nm2b_0 model=nmos_lvt l=126n nfin=2}
N 580 1320 560 1320 {lab=a2p}
N 620 1290 660 1290 {lab=bo}
N 620 1350 690 1350 {lab=vss}
N 620 1320 640 1320 {lab=vss}
C {lab_pin.sym} 640 1320 0 1 {name=l45 lab=vss}
C {asap7/nfet.sym} 600 1410 0 0 {name=Nm2b_1 model=nmos_lvt l=126n nfin=2}
N 580 1410 560 1410 {lab=a2p}
N 620 1380 660 1380 {lab=bo}
N 620 1440 690 1440 {lab=vss}
N 620 1410 640 1410 {lab=vss}
C {lab_pin.sym} 640 1410 0 1 {name=l46 lab=vss}
C {asap7/nfet.sym} 600 1500 0 0 {name=Nm2b_2 model=nmos_lvt l=126n nfin=2}
N 580 1500 560 1500 {lab=a2p}
N 620 1470 660 1470 {lab=bo}
N 620 1530 690 1530 {lab=vss}
N 620 1500 640 1500 {lab=vss}
C {lab_pin.sym} 640 1500 0 1 {name=l47 lab=vss}
C {asap7/nfet.sym} 600 1590 0 0 {name=Nm2b_3 model=nmos_lvt l=126n nfin=2}
N 580 1590 560 1590 {lab=a2p}
N 620 1560 660 1560 {lab=bo}
N 620 1620 690 1620 {lab=vss}
N 620 1590 640 1590 {lab=vss}
C {lab_pin.sym} 640 1590 0 1 {name=l48 lab=vss}
N 560 1320 560 1410 {lab=a2p}
N 660 1290 660 1380 {lab=bo}
N 690 1350 690 1440 {lab=vss}
N 560 1410 560 1500 {lab=a2p}
N 660 1380 660 1470 {lab=bo}
N 690 1440 690 1530 {lab=vss}
N 560 1500 560 1590 {lab=a2p}
N 660 1470 660 1560 {lab=bo}
N 690 1530 690 1620 {lab=vss}
T {mirror output into bo} 730 1340 0 0 0.15 0.15 {}
T {finger 2 of 4} 730 1430 0 0 0.15 0.15 {}
T {finger 3 of 4} 730 1520 0 0 0.15 0.15 {}
T {finger 4 of 4} 730 1610 0 0 0.15 0.15 {}
N 60 1140 60 1290 {lab=a2p}
N -40 1320 -40 1250 {lab=a2p}
N -40 1250 60 1250 {lab=a2p}
C {lab_wire.sym} 60 1250 0 0 {name=l49 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 560 1280 0 0 {name=l50 lab=a2p}
N 560 1320 560 1280 {lab=a2p}
N 660 1140 660 1290 {lab=bo}
C {lab_wire.sym} 660 1290 0 0 {name=l51 sig_type=std_logic lab=bo}
N 90 1620 90 1660 {lab=vss}
C {lab_pin.sym} 90 1660 0 1 {name=l52 lab=vss}
N 690 1620 690 1660 {lab=vss}
C {lab_pin.sym} 690 1660 0 1 {name=l53 lab=vss}
T {OUTPUT: FIXED SOURCE, SINK ON bo} 1100 -450 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 -260 0 1 {name=l54 lab=bo}
N 660 -260 720 -260 {lab=bo}
C {asap7/pfet.sym} 1300 -300 2 1 {name=Nos model=pmos_lvt l=42n nfin=480}
N 1320 -330 1320 -370 {lab=vdd}
C {lab_pin.sym} 1320 -370 0 1 {name=l55 lab=vdd}
N 1320 -300 1340 -300 {lab=vdd}
C {lab_pin.sym} 1340 -300 0 1 {name=l56 lab=vdd}
N 1280 -300 1240 -300 {lab=iref}
C {lab_pin.sym} 1240 -300 0 0 {name=l57 lab=iref}
T {8 I_u (480 uA) mirrored from iref: the most the buffer sources} 1400 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 -150 2 1 {name=Nosc model=pmos_lvt l=42n nfin=128}
N 1320 -270 1320 -180 {lab=ys}
C {lab_wire.sym} 1320 -180 0 0 {name=l58 sig_type=std_logic lab=ys}
N 1320 -150 1340 -150 {lab=vdd}
C {lab_pin.sym} 1340 -150 0 1 {name=l59 lab=vdd}
N 1280 -150 1240 -150 {lab=vcasp}
C {lab_pin.sym} 1240 -150 0 0 {name=l60 lab=vcasp}
T {cascode: keeps dump's swing off iref} 1400 -130 0 0 0.15 0.15 {}
N 1320 -120 1320 60 {lab=dump}
C {asap7/nfet.sym} 1300 120 0 0 {name=Nok model=nmos_lvt l=42n nfin=192}
N 1320 60 1320 90 {lab=dump}
N 1320 150 1320 200 {lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l61 lab=vss}
N 1320 120 1340 120 {lab=vss}
C {lab_pin.sym} 1340 120 0 1 {name=l62 lab=vss}
N 1280 120 1200 120 {lab=bo}
C {lab_pin.sym} 1200 120 0 0 {name=l63 lab=bo}
T {sink: 480 uA plus any up excess; bo near 0.33 V} 1400 140 0 0 0.15 0.15 {}
C {capa.sym} 1140 60 1 0 {name=Cc value="\{2p*cspread\}" m=1}
N 1110 60 1080 60 {lab=bo}
C {lab_pin.sym} 1080 60 0 0 {name=l64 lab=bo}
N 1170 60 1320 60 {lab=dump}
T {Miller: dominant pole at bo} 1040 0 0 0 0.15 0.15 {}
C {capa.sym} 1500 60 0 0 {name=Cdump value="\{4p*cspread\}" m=1}
N 1500 30 1500 10 {lab=dump}
N 1320 10 1500 10 {lab=dump}
N 1500 90 1500 120 {lab=vss}
C {lab_pin.sym} 1500 120 0 1 {name=l65 lab=vss}
T {holds dump through a pulse} 1560 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 10 0 0 {name=l66 lab=dump}
T {WIRE LOADS} 1800 400 0 0 0.25 0.25 {}
C {capa.sym} 1800 520 0 0 {name=Cw_a2n value="\{cwire\}" m=1}
N 1800 490 1800 460 {lab=a2n}
C {lab_pin.sym} 1800 460 0 1 {name=l67 lab=a2n}
N 1800 550 1800 580 {lab=vss}
C {lab_pin.sym} 1800 580 0 1 {name=l68 lab=vss}
C {capa.sym} 1800 700 0 0 {name=Cw_t2n value="\{cwire\}" m=1}
N 1800 670 1800 640 {lab=t2n}
C {lab_pin.sym} 1800 640 0 1 {name=l69 lab=t2n}
N 1800 730 1800 760 {lab=vss}
C {lab_pin.sym} 1800 760 0 1 {name=l70 lab=vss}
C {capa.sym} 1800 880 0 0 {name=Cw_a2p value="\{cwire\}" m=1}
N 1800 850 1800 820 {lab=a2p}
C {lab_pin.sym} 1800 820 0 1 {name=l71 lab=a2p}
N 1800 910 1800 940 {lab=vss}
C {lab_pin.sym} 1800 940 0 1 {name=l72 lab=vss}
C {capa.sym} 1800 1060 0 0 {name=Cw_t2p value="\{cwire\}" m=1}
N 1800 1030 1800 1000 {lab=t2p}
C {lab_pin.sym} 1800 1000 0 1 {name=l73 lab=t2p}
N 1800 1090 1800 1120 {lab=vss}
C {lab_pin.sym} 1800 1120 0 1 {name=l74 lab=vss}
C {capa.sym} 1800 1240 0 0 {name=Cw_bo value="\{cwire\}" m=1}
N 1800 1210 1800 1180 {lab=bo}
C {lab_pin.sym} 1800 1180 0 1 {name=l75 lab=bo}
N 1800 1270 1800 1300 {lab=vss}
C {lab_pin.sym} 1800 1300 0 1 {name=l76 lab=vss}
C {capa.sym} 1800 1420 0 0 {name=Cw_ys value="\{cwire\}" m=1}
N 1800 1390 1800 1360 {lab=ys}
C {lab_pin.sym} 1800 1360 0 1 {name=l77 lab=ys}
N 1800 1450 1800 1480 {lab=vss}
C {lab_pin.sym} 1800 1480 0 1 {name=l78 lab=vss}
