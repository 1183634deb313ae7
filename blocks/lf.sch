v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT lf: third-order passive loop filter. vcp is the pump node (R1-C1 in series to vss, C2 to vss);} 0 -280 0 0 0.3 0.3 {}
T {R3 from vcp to vctrl and C3 from vctrl to vss, where the VCO's tuning port (40 to 200 fF) adds to C3.} 0 -240 0 0 0.3 0.3 {}
T {Values from design-review F3 (chain rule C3 >= 4 Cport, C2 >= 4 (C3 + Cport), C1 >= 30 C2, zero at BW/5).} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcp}
C {opin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {res.sym} 100 0 0 0 {name=R1 value="\{830*rspread\}" m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=nz}
T {zero 1/(2pi R1 C1) = 1.6 MHz = BW/5 with Icp 960 uA, KVCO 1.05 GHz/V, N 16} 240 -10 0 0 0.15 0.15 {}
C {capa.sym} 660 0 0 0 {name=C1 value="\{120p*cspread\}" m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l3 lab=nz}
C {lab_pin.sym} 660 30 0 1 {name=l4 lab=vss}
T {integrating capacitor, 30 C2 for phase margin} 800 -10 0 0 0.15 0.15 {}
C {capa.sym} 1220 0 0 0 {name=C2 value="\{4p*cspread\}" m=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 1220 30 0 1 {name=l6 lab=vss}
T {ripple pole, >= 4 (C3 + Cport,max)} 1360 -10 0 0 0.15 0.15 {}
C {res.sym} 1780 0 0 0 {name=R3 value="\{1.1k*rspread\}" m=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 1780 30 0 1 {name=l8 lab=vctrl}
T {third pole with C3 + Cport near 20 BW (160 MHz)} 1920 -10 0 0 0.15 0.15 {}
C {capa.sym} 100 160 0 0 {name=C3 value="\{0.8p*cspread\}" m=1}
C {lab_pin.sym} 100 130 0 1 {name=l9 lab=vctrl}
C {lab_pin.sym} 100 190 0 1 {name=l10 lab=vss}
T {>= 4 Cport,max (200 fF) so the VCO port moves the pole little} 240 150 0 0 0.15 0.15 {}
C {capa.sym} 660 160 0 0 {name=Cw_nz value="\{cwire\}" m=1}
C {lab_pin.sym} 660 130 0 1 {name=l11 lab=nz}
C {lab_pin.sym} 660 190 0 1 {name=l12 lab=vss}
T {wire load of the local net} 800 150 0 0 0.15 0.15 {}
C {capa.sym} 1220 160 0 0 {name=Cw_vcp value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 130 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 1220 190 0 1 {name=l14 lab=vss}
T {wire load} 1360 150 0 0 0.15 0.15 {}
C {capa.sym} 1780 160 0 0 {name=Cw_vctrl value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 130 0 1 {name=l15 lab=vctrl}
C {lab_pin.sym} 1780 190 0 1 {name=l16 lab=vss}
T {wire load} 1920 150 0 0 0.15 0.15 {}
