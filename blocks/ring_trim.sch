v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT ring_trim: the ring's starving bias with a 3-bit trim (trim2..0, MSB first; a higher code runs faster).} 0 -560 0 0 0.3 0.3 {}
T {The bias sinks Iring = 2 I_u = 120 uA from ib. Pmos legs mirror it into the vtn diodes: 9 units base plus} 0 -520 0 0 0.3 0.3 {}
T {1, 2 and 4 units (trim0..2) of 8 uA, so 72 to 128 uA at tt; the ring's f moves about 5 to 7 % a code. Every} 0 -480 0 0 0.3 0.3 {}
T {corner lands on codes 010 to 101 (band 4 at vmid), which leaves about two codes each way for mismatch.} 0 -440 0 0 0.3 0.3 {}
T {Every device is lvt at l = 42n, the flavour and length of the stage's header and footer, and is repeated} 0 -400 0 0 0.3 0.3 {}
T {as small instances, since mismatch draws one offset an instance whatever its fins.} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=ib}
C {ipin.sym} 820 100 0 0 {name=p4 lab=trim2}
C {ipin.sym} 620 100 0 0 {name=p3 lab=trim1}
C {ipin.sym} 420 100 0 0 {name=p2 lab=trim0}
C {opin.sym} 1700 40 0 0 {name=p5 lab=vtp}
C {opin.sym} 1700 180 0 0 {name=p6 lab=vtn}
C {iopin.sym} 0 -220 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 420 0 1 {name=p8 lab=vss}
N 0 -220 1720 -220 {lab=vdd}
N 0 420 1720 420 {lab=vss}
N 0 -40 880 -40 {lab=ib}
N 120 -150 120 -220 {lab=vdd}
N 120 -120 160 -120 {lab=vdd}
N 160 -120 160 -220 {lab=vdd}
N 80 -120 80 -40 {lab=ib}
N 120 -90 120 -40 {lab=ib}
N 320 -150 320 -220 {lab=vdd}
N 320 -120 360 -120 {lab=vdd}
N 360 -120 360 -220 {lab=vdd}
N 280 -120 280 -40 {lab=ib}
N 320 -90 320 180 {lab=vtn}
N 520 -150 520 -220 {lab=vdd}
N 520 -120 560 -120 {lab=vdd}
N 560 -120 560 -220 {lab=vdd}
N 480 -120 480 -40 {lab=ib}
N 520 -90 520 70 {lab=l0}
N 520 130 520 180 {lab=vtn}
N 520 100 540 100 {lab=vss}
N 540 100 540 420 {lab=vss}
N 420 100 480 100 {lab=trim0}
N 520 40 600 40 {lab=l0}
N 600 100 600 420 {lab=vss}
N 720 -150 720 -220 {lab=vdd}
N 720 -120 760 -120 {lab=vdd}
N 760 -120 760 -220 {lab=vdd}
N 680 -120 680 -40 {lab=ib}
N 720 -90 720 70 {lab=l1}
N 720 130 720 180 {lab=vtn}
N 720 100 740 100 {lab=vss}
N 740 100 740 420 {lab=vss}
N 620 100 680 100 {lab=trim1}
N 720 40 800 40 {lab=l1}
N 800 100 800 420 {lab=vss}
N 920 -150 920 -220 {lab=vdd}
N 920 -120 960 -120 {lab=vdd}
N 960 -120 960 -220 {lab=vdd}
N 880 -120 880 -40 {lab=ib}
N 920 -90 920 70 {lab=l2}
N 920 130 920 180 {lab=vtn}
N 920 100 940 100 {lab=vss}
N 940 100 940 420 {lab=vss}
N 820 100 880 100 {lab=trim2}
N 920 40 1000 40 {lab=l2}
N 1000 100 1000 420 {lab=vss}
N 320 180 1280 180 {lab=vtn}
N 1120 250 1120 180 {lab=vtn}
N 1080 280 1080 180 {lab=vtn}
N 1120 310 1120 420 {lab=vss}
N 1120 280 1160 280 {lab=vss}
N 1160 280 1160 420 {lab=vss}
N 1280 280 1280 180 {lab=vtn}
N 1320 310 1320 420 {lab=vss}
N 1320 280 1360 280 {lab=vss}
N 1360 280 1360 420 {lab=vss}
N 1320 -150 1320 -220 {lab=vdd}
N 1320 -120 1360 -120 {lab=vdd}
N 1360 -120 1360 -220 {lab=vdd}
N 1320 -90 1320 250 {lab=vtp}
N 1280 -120 1280 -40 {lab=vtp}
N 1280 -40 1320 -40 {lab=vtp}
N 1320 40 1700 40 {lab=vtp}
N 1280 180 1700 180 {lab=vtn}
C {asap7/pfet.sym} 100 -120 2 1 {name=Npd[1:5] model=pmos_lvt l=42n nfin=6}
C {asap7/pfet.sym} 300 -120 2 1 {name=Npm0[1:9] model=pmos_lvt l=42n nfin=2}
C {asap7/pfet.sym} 500 -120 2 1 {name=Npm1 model=pmos_lvt l=42n nfin=2}
C {asap7/nfet.sym} 500 100 0 0 {name=Nsw0 model=nmos_slvt l=21n nfin=4}
C {capa.sym} 600 70 0 0 {name=Cw_l0 value="\{cwire\}" m=1}
C {lab_wire.sym} 560 40 0 0 {name=l1 sig_type=std_logic lab=l0}
C {asap7/pfet.sym} 700 -120 2 1 {name=Npm2[1:2] model=pmos_lvt l=42n nfin=2}
C {asap7/nfet.sym} 700 100 0 0 {name=Nsw1 model=nmos_slvt l=21n nfin=8}
C {capa.sym} 800 70 0 0 {name=Cw_l1 value="\{cwire\}" m=1}
C {lab_wire.sym} 760 40 0 0 {name=l2 sig_type=std_logic lab=l1}
C {asap7/pfet.sym} 900 -120 2 1 {name=Npm3[1:4] model=pmos_lvt l=42n nfin=2}
C {asap7/nfet.sym} 900 100 0 0 {name=Nsw2 model=nmos_slvt l=21n nfin=16}
C {capa.sym} 1000 70 0 0 {name=Cw_l2 value="\{cwire\}" m=1}
C {lab_wire.sym} 960 40 0 0 {name=l3 sig_type=std_logic lab=l2}
C {asap7/nfet.sym} 1100 280 0 0 {name=Nnd[1:9] model=nmos_lvt l=42n nfin=10}
C {asap7/nfet.sym} 1300 280 0 0 {name=Nnm[1:9] model=nmos_lvt l=42n nfin=10}
C {asap7/pfet.sym} 1300 -120 2 1 {name=Npd2[1:9] model=pmos_lvt l=42n nfin=10}
T {reference diode: five copies take Iring = 120 uA (4 uA a fin)} 170 -80 0 0 0.15 0.15 {}
T {base leg: nine 2-fin copies, 9 units} 370 -80 0 0 0.15 0.15 {}
T {trim0 leg: 1 unit} 570 -80 0 0 0.15 0.15 {}
T {switch: drop under 30 mV} 570 140 0 0 0.15 0.15 {}
T {trim1 leg: 2 units} 770 -80 0 0 0.15 0.15 {}
T {switch} 770 140 0 0 0.15 0.15 {}
T {trim2 leg: 4 units} 970 -80 0 0 0.15 0.15 {}
T {switch} 970 140 0 0 0.15 0.15 {}
T {wire load} 620 60 0 0 0.15 0.15 {}
T {vtn diode: nine copies (offset / 3); the headers and footers copy it about 2:1 so that its noise is not amplified much} 1170 320 0 0 0.15 0.15 {}
T {mirror into the vtp diode, 1:1} 1370 320 0 0 0.15 0.15 {}
T {vtp diode, as Nnd} 1370 -80 0 0 0.15 0.15 {}
