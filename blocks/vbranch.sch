v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PLEAT vbranch: one switched varactor branch of the band bank on one ring node, after figure 2 of 'A 90nm, Low} 0 -360 0 0 0.3 0.3 {}
T {Power VCO with Reduced KVCO and Sub-band Spacing Variation'. The varactor Nv (gate on the node) has its back plate} 0 -320 0 0 0.3 0.3 {}
T {bp on vctrl (en and shaped high), on vfix (en high, shaped low: fallback) or floating (en low: out, held off by} 0 -280 0 0 0.3 0.3 {}
T {the switches' own leakage). The fixed MOS capacitor Nf (inversion, plate bf on vss through Nbf while en is high,} 0 -240 0 0 0.3 0.3 {}
T {floating when out) is the second degree of freedom: nfv sets the branch's change of C over vctrl, nff its offset.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=node}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vfix}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {ipin.sym} -200 160 0 0 {name=p5 lab=shaped}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 100 0 0 0 {name=Nv model=nmos_slvt l=21n nfin=\{nfv\}}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=bp}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=node}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {varactor: slvt centres its C-V in 0.15-0.55 V; nfv from the four-step table} 240 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 660 0 0 0 {name=Nf model=nmos_slvt l=21n nfin=\{nff\}}
C {lab_pin.sym} 680 -30 0 1 {name=l5 lab=bf}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=node}
C {lab_pin.sym} 680 30 0 1 {name=l7 lab=bf}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=vss}
T {fixed MOS capacitor: in inversion whenever the node is above ~0.15 V} 800 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1220 0 0 0 {name=Nbf model=nmos_slvt l=21n nfin=\{max(2,floor(nff/8))\}}
C {lab_pin.sym} 1240 -30 0 1 {name=l9 lab=bf}
C {lab_pin.sym} 1200 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1240 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1240 0 0 1 {name=l12 lab=vss}
T {fixed plate to vss: R*C of the plate under 1/20 of a period at 4.5 GHz} 1360 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1780 0 0 0 {name=Nc1 model=nmos_slvt l=21n nfin=\{max(2,floor(nfv/4))\}}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 lab=bp}
C {lab_pin.sym} 1760 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1800 30 0 1 {name=l15 lab=q}
C {lab_pin.sym} 1800 0 0 1 {name=l16 lab=vss}
T {band switch of the varactor plate (off: plate floats, branch out); scales with nfv} 1920 -10 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 160 0 0 {name=Nc2 model=nmos_slvt l=21n nfin=\{max(2,floor(nfv/4))\}}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=q}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=shaped}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 120 160 0 1 {name=l20 lab=vss}
T {shaped: plate on vctrl; with Nc1 under 2.2 kOhm up to 0.45 V} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 660 160 0 0 {name=Npf model=pmos_slvt l=21n nfin=\{max(2,floor(nfv/4))\}}
C {lab_pin.sym} 680 130 0 1 {name=l21 lab=q}
C {lab_pin.sym} 640 160 0 0 {name=l22 lab=shaped}
C {lab_pin.sym} 680 190 0 1 {name=l23 lab=vfix}
C {lab_pin.sym} 680 160 0 1 {name=l24 lab=vdd}
T {fallback: plate on vfix = vmid} 800 150 0 0 0.15 0.15 {}
C {capa.sym} 1220 160 0 0 {name=Cw_bp value="\{cwire\}" m=1}
C {lab_pin.sym} 1220 130 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 1220 190 0 1 {name=l26 lab=vss}
T {wire load of the local net} 1360 150 0 0 0.15 0.15 {}
C {capa.sym} 1780 160 0 0 {name=Cw_bf value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 130 0 1 {name=l27 lab=bf}
C {lab_pin.sym} 1780 190 0 1 {name=l28 lab=vss}
T {wire load of the local net} 1920 150 0 0 0.15 0.15 {}
C {capa.sym} 100 320 0 0 {name=Cw_q value="\{cwire\}" m=1}
C {lab_pin.sym} 100 290 0 1 {name=l29 lab=q}
C {lab_pin.sym} 100 350 0 1 {name=l30 lab=vss}
T {wire load of the local net} 240 310 0 0 0.15 0.15 {}
