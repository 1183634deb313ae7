v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND tri-state phase-frequency detector (the nine-NAND edge-latch form), rising edges of ref and fb.} 0 -700 0 0 0.3 0.3 {}
T {Each side: input inverter (R = not ref), G1 = nand(R, ub), edge latch G2 = nand(G1, G3), G3 = nand(G2, rd),} 0 -660 0 0 0.3 0.3 {}
T {ub = nand3(G1, G2, rd) (active low up). ref rising -> R falling -> ub falls. Both ub and db low -> rs =} 0 -620 0 0 0.3 0.3 {}
T {nand4(G1, G2, G1', G2') falls -> delay -> rd falls -> both released; rd also takes rst (active low): rd =} 0 -580 0 0 0.3 0.3 {}
T {rsdel and rst, so rst low holds up = dn = 0 (refmon's ref_ok: a missing reference stops the pump at once).} 0 -540 0 0 0.3 0.3 {}
T {Reset delay: rs -> 4 inverters -> nand(.,rst) -> inverter = rd; both pulses last about 40 ps at zero skew at tt,} 0 -500 0 0 0.3 0.3 {}
T {above the pump's ~20 ps switch turn-on + 10 ps, short to keep the reset-pulse noise small.} 0 -460 0 0 0.3 0.3 {}
T {Outputs: ub -> inverter -> \{ always-on transmission gate -> up ; inverter -> upb \}, so up and upb cross together.} 0 -420 0 0 0.3 0.3 {}
T {Each Cw_ capacitor is the wire load of its net.} 0 -380 0 0 0.3 0.3 {}
N 280 -30 280 -100 {lab=vdd}
N 280 30 280 100 {lab=rr}
N 280 0 370 0 {lab=vdd}
N 370 0 370 -100 {lab=vdd}
N 280 170 370 170 {lab=vss}
N 280 100 280 140 {lab=rr}
N 240 0 240 170 {lab=ref}
N 200 170 240 170 {lab=ref}
N 280 200 280 550 {lab=vss}
N 370 170 370 550 {lab=vss}
N 280 100 660 100 {lab=rr}
N 620 100 620 130 {lab=rr}
N 620 190 620 550 {lab=vss}
N 0 170 200 170 {lab=ref}
N 880 -30 880 -100 {lab=vdd}
N 880 30 880 100 {lab=g1u}
N 880 0 970 0 {lab=vdd}
N 970 0 970 -100 {lab=vdd}
N 980 170 1070 170 {lab=vss}
N 980 100 980 140 {lab=g1u}
N 840 0 840 170 {lab=rr}
N 840 170 940 170 {lab=rr}
N 800 170 840 170 {lab=rr}
N 980 200 980 280 {lab=su1}
N 980 220 1020 220 {lab=su1}
N 1020 280 1070 280 {lab=vss}
N 1240 -30 1240 -100 {lab=vdd}
N 1240 30 1240 100 {lab=g1u}
N 1240 0 1330 0 {lab=vdd}
N 1330 0 1330 -100 {lab=vdd}
N 980 310 1070 310 {lab=vss}
N 1200 0 1200 40 {lab=ub}
N 1200 40 900 40 {lab=ub}
N 900 40 900 310 {lab=ub}
N 800 310 940 310 {lab=ub}
N 980 340 980 550 {lab=vss}
N 1070 170 1070 550 {lab=vss}
N 880 100 1620 100 {lab=g1u}
N 1580 100 1580 130 {lab=g1u}
N 1580 190 1580 550 {lab=vss}
N 660 100 730 100 {lab=rr}
N 730 100 730 170 {lab=rr}
N 730 170 800 170 {lab=rr}
N 1840 -30 1840 -100 {lab=vdd}
N 1840 30 1840 100 {lab=g2u}
N 1840 0 1930 0 {lab=vdd}
N 1930 0 1930 -100 {lab=vdd}
N 1940 170 2030 170 {lab=vss}
N 1940 100 1940 140 {lab=g2u}
N 1800 0 1800 170 {lab=g1u}
N 1800 170 1900 170 {lab=g1u}
N 1760 170 1800 170 {lab=g1u}
N 1940 200 1940 280 {lab=su2}
N 1940 220 1980 220 {lab=su2}
N 1980 280 2030 280 {lab=vss}
N 2200 -30 2200 -100 {lab=vdd}
N 2200 30 2200 100 {lab=g2u}
N 2200 0 2290 0 {lab=vdd}
N 2290 0 2290 -100 {lab=vdd}
N 1940 310 2030 310 {lab=vss}
N 2160 0 2160 40 {lab=g3u}
N 2160 40 1860 40 {lab=g3u}
N 1860 40 1860 310 {lab=g3u}
N 1760 310 1900 310 {lab=g3u}
N 1940 340 1940 550 {lab=vss}
N 2030 170 2030 550 {lab=vss}
N 1840 100 2580 100 {lab=g2u}
N 2540 100 2540 130 {lab=g2u}
N 2540 190 2540 550 {lab=vss}
N 1620 100 1690 100 {lab=g1u}
N 1690 100 1690 170 {lab=g1u}
N 1690 170 1760 170 {lab=g1u}
N 2800 -30 2800 -100 {lab=vdd}
N 2800 30 2800 100 {lab=g3u}
N 2800 0 2890 0 {lab=vdd}
N 2890 0 2890 -100 {lab=vdd}
N 2900 170 2990 170 {lab=vss}
N 2900 100 2900 140 {lab=g3u}
N 2760 0 2760 170 {lab=g2u}
N 2760 170 2860 170 {lab=g2u}
N 2720 170 2760 170 {lab=g2u}
N 2900 200 2900 280 {lab=su3}
N 2900 220 2940 220 {lab=su3}
N 2940 280 2990 280 {lab=vss}
N 3160 -30 3160 -100 {lab=vdd}
N 3160 30 3160 100 {lab=g3u}
N 3160 0 3250 0 {lab=vdd}
N 3250 0 3250 -100 {lab=vdd}
N 2900 310 2990 310 {lab=vss}
N 3120 0 3120 40 {lab=rd}
N 3120 40 2820 40 {lab=rd}
N 2820 40 2820 310 {lab=rd}
N 2720 310 2860 310 {lab=rd}
N 2900 340 2900 550 {lab=vss}
N 2990 170 2990 550 {lab=vss}
N 2800 100 3540 100 {lab=g3u}
N 3500 100 3500 130 {lab=g3u}
N 3500 190 3500 550 {lab=vss}
N 2580 100 2650 100 {lab=g2u}
N 2650 100 2650 170 {lab=g2u}
N 2650 170 2720 170 {lab=g2u}
N 3760 -30 3760 -100 {lab=vdd}
N 3760 30 3760 100 {lab=ub}
N 3760 0 3850 0 {lab=vdd}
N 3850 0 3850 -100 {lab=vdd}
N 3880 170 3970 170 {lab=vss}
N 3880 100 3880 140 {lab=ub}
N 3720 0 3720 170 {lab=g1u}
N 3720 170 3840 170 {lab=g1u}
N 3680 170 3720 170 {lab=g1u}
N 3880 200 3880 280 {lab=su4}
N 3880 220 3920 220 {lab=su4}
N 3920 280 3970 280 {lab=vss}
N 4120 -30 4120 -100 {lab=vdd}
N 4120 30 4120 100 {lab=ub}
N 4120 0 4210 0 {lab=vdd}
N 4210 0 4210 -100 {lab=vdd}
N 3880 310 3970 310 {lab=vss}
N 4080 0 4080 40 {lab=g2u}
N 4080 40 3780 40 {lab=g2u}
N 3780 40 3780 310 {lab=g2u}
N 3680 310 3840 310 {lab=g2u}
N 3880 340 3880 420 {lab=su5}
N 3880 360 3920 360 {lab=su5}
N 3920 420 3970 420 {lab=vss}
N 4480 -30 4480 -100 {lab=vdd}
N 4480 30 4480 100 {lab=ub}
N 4480 0 4570 0 {lab=vdd}
N 4570 0 4570 -100 {lab=vdd}
N 3880 450 3970 450 {lab=vss}
N 4440 0 4440 55 {lab=rd}
N 4440 55 3800 55 {lab=rd}
N 3800 55 3800 450 {lab=rd}
N 3680 450 3840 450 {lab=rd}
N 3880 480 3880 550 {lab=vss}
N 3970 170 3970 550 {lab=vss}
N 3760 100 4860 100 {lab=ub}
N 4820 100 4820 130 {lab=ub}
N 4820 190 4820 550 {lab=vss}
N 5080 -30 5080 -100 {lab=vdd}
N 5080 30 5080 100 {lab=a1u}
N 5080 0 5170 0 {lab=vdd}
N 5170 0 5170 -100 {lab=vdd}
N 5080 170 5170 170 {lab=vss}
N 5080 100 5080 140 {lab=a1u}
N 5040 0 5040 170 {lab=ub}
N 5000 170 5040 170 {lab=ub}
N 5080 200 5080 550 {lab=vss}
N 5170 170 5170 550 {lab=vss}
N 5080 100 5460 100 {lab=a1u}
N 5420 100 5420 130 {lab=a1u}
N 5420 190 5420 550 {lab=vss}
N 4860 100 4930 100 {lab=ub}
N 4930 100 4930 170 {lab=ub}
N 4930 170 5000 170 {lab=ub}
N 5600 140 5600 100 {lab=a1u}
N 5880 140 5880 100 {lab=a1u}
N 5600 200 5600 240 {lab=up}
N 5600 240 5880 240 {lab=up}
N 5880 240 5880 200 {lab=up}
N 5880 240 6000 240 {lab=up}
N 5560 170 5540 170 {lab=vdd}
N 5840 170 5820 170 {lab=vss}
N 5600 170 5690 170 {lab=vss}
N 5880 170 5970 170 {lab=vdd}
N 6240 -30 6240 -100 {lab=vdd}
N 6240 30 6240 100 {lab=upb}
N 6240 0 6330 0 {lab=vdd}
N 6330 0 6330 -100 {lab=vdd}
N 6240 170 6330 170 {lab=vss}
N 6240 100 6240 140 {lab=upb}
N 6200 0 6200 170 {lab=a1u}
N 6160 170 6200 170 {lab=a1u}
N 6240 200 6240 550 {lab=vss}
N 6330 170 6330 550 {lab=vss}
N 6240 100 6620 100 {lab=upb}
N 5460 100 6090 100 {lab=a1u}
N 6090 100 6090 170 {lab=a1u}
N 6090 170 6160 170 {lab=a1u}
N 280 2110 280 2040 {lab=vdd}
N 280 2170 280 2240 {lab=vv}
N 280 2140 370 2140 {lab=vdd}
N 370 2140 370 2040 {lab=vdd}
N 280 2310 370 2310 {lab=vss}
N 280 2240 280 2280 {lab=vv}
N 240 2140 240 2310 {lab=fb}
N 200 2310 240 2310 {lab=fb}
N 280 2340 280 2690 {lab=vss}
N 370 2310 370 2690 {lab=vss}
N 280 2240 660 2240 {lab=vv}
N 620 2240 620 2270 {lab=vv}
N 620 2330 620 2690 {lab=vss}
N 0 2310 200 2310 {lab=fb}
N 880 2110 880 2040 {lab=vdd}
N 880 2170 880 2240 {lab=g1d}
N 880 2140 970 2140 {lab=vdd}
N 970 2140 970 2040 {lab=vdd}
N 980 2310 1070 2310 {lab=vss}
N 980 2240 980 2280 {lab=g1d}
N 840 2140 840 2310 {lab=vv}
N 840 2310 940 2310 {lab=vv}
N 800 2310 840 2310 {lab=vv}
N 980 2340 980 2420 {lab=sd1}
N 980 2360 1020 2360 {lab=sd1}
N 1020 2420 1070 2420 {lab=vss}
N 1240 2110 1240 2040 {lab=vdd}
N 1240 2170 1240 2240 {lab=g1d}
N 1240 2140 1330 2140 {lab=vdd}
N 1330 2140 1330 2040 {lab=vdd}
N 980 2450 1070 2450 {lab=vss}
N 1200 2140 1200 2180 {lab=db}
N 1200 2180 900 2180 {lab=db}
N 900 2180 900 2450 {lab=db}
N 800 2450 940 2450 {lab=db}
N 980 2480 980 2690 {lab=vss}
N 1070 2310 1070 2690 {lab=vss}
N 880 2240 1620 2240 {lab=g1d}
N 1580 2240 1580 2270 {lab=g1d}
N 1580 2330 1580 2690 {lab=vss}
N 660 2240 730 2240 {lab=vv}
N 730 2240 730 2310 {lab=vv}
N 730 2310 800 2310 {lab=vv}
N 1840 2110 1840 2040 {lab=vdd}
N 1840 2170 1840 2240 {lab=g2d}
N 1840 2140 1930 2140 {lab=vdd}
N 1930 2140 1930 2040 {lab=vdd}
N 1940 2310 2030 2310 {lab=vss}
N 1940 2240 1940 2280 {lab=g2d}
N 1800 2140 1800 2310 {lab=g1d}
N 1800 2310 1900 2310 {lab=g1d}
N 1760 2310 1800 2310 {lab=g1d}
N 1940 2340 1940 2420 {lab=sd2}
N 1940 2360 1980 2360 {lab=sd2}
N 1980 2420 2030 2420 {lab=vss}
N 2200 2110 2200 2040 {lab=vdd}
N 2200 2170 2200 2240 {lab=g2d}
N 2200 2140 2290 2140 {lab=vdd}
N 2290 2140 2290 2040 {lab=vdd}
N 1940 2450 2030 2450 {lab=vss}
N 2160 2140 2160 2180 {lab=g3d}
N 2160 2180 1860 2180 {lab=g3d}
N 1860 2180 1860 2450 {lab=g3d}
N 1760 2450 1900 2450 {lab=g3d}
N 1940 2480 1940 2690 {lab=vss}
N 2030 2310 2030 2690 {lab=vss}
N 1840 2240 2580 2240 {lab=g2d}
N 2540 2240 2540 2270 {lab=g2d}
N 2540 2330 2540 2690 {lab=vss}
N 1620 2240 1690 2240 {lab=g1d}
N 1690 2240 1690 2310 {lab=g1d}
N 1690 2310 1760 2310 {lab=g1d}
N 2800 2110 2800 2040 {lab=vdd}
N 2800 2170 2800 2240 {lab=g3d}
N 2800 2140 2890 2140 {lab=vdd}
N 2890 2140 2890 2040 {lab=vdd}
N 2900 2310 2990 2310 {lab=vss}
N 2900 2240 2900 2280 {lab=g3d}
N 2760 2140 2760 2310 {lab=g2d}
N 2760 2310 2860 2310 {lab=g2d}
N 2720 2310 2760 2310 {lab=g2d}
N 2900 2340 2900 2420 {lab=sd3}
N 2900 2360 2940 2360 {lab=sd3}
N 2940 2420 2990 2420 {lab=vss}
N 3160 2110 3160 2040 {lab=vdd}
N 3160 2170 3160 2240 {lab=g3d}
N 3160 2140 3250 2140 {lab=vdd}
N 3250 2140 3250 2040 {lab=vdd}
N 2900 2450 2990 2450 {lab=vss}
N 3120 2140 3120 2180 {lab=rd}
N 3120 2180 2820 2180 {lab=rd}
N 2820 2180 2820 2450 {lab=rd}
N 2720 2450 2860 2450 {lab=rd}
N 2900 2480 2900 2690 {lab=vss}
N 2990 2310 2990 2690 {lab=vss}
N 2800 2240 3540 2240 {lab=g3d}
N 3500 2240 3500 2270 {lab=g3d}
N 3500 2330 3500 2690 {lab=vss}
N 2580 2240 2650 2240 {lab=g2d}
N 2650 2240 2650 2310 {lab=g2d}
N 2650 2310 2720 2310 {lab=g2d}
N 3760 2110 3760 2040 {lab=vdd}
N 3760 2170 3760 2240 {lab=db}
N 3760 2140 3850 2140 {lab=vdd}
N 3850 2140 3850 2040 {lab=vdd}
N 3880 2310 3970 2310 {lab=vss}
N 3880 2240 3880 2280 {lab=db}
N 3720 2140 3720 2310 {lab=g1d}
N 3720 2310 3840 2310 {lab=g1d}
N 3680 2310 3720 2310 {lab=g1d}
N 3880 2340 3880 2420 {lab=sd4}
N 3880 2360 3920 2360 {lab=sd4}
N 3920 2420 3970 2420 {lab=vss}
N 4120 2110 4120 2040 {lab=vdd}
N 4120 2170 4120 2240 {lab=db}
N 4120 2140 4210 2140 {lab=vdd}
N 4210 2140 4210 2040 {lab=vdd}
N 3880 2450 3970 2450 {lab=vss}
N 4080 2140 4080 2180 {lab=g2d}
N 4080 2180 3780 2180 {lab=g2d}
N 3780 2180 3780 2450 {lab=g2d}
N 3680 2450 3840 2450 {lab=g2d}
N 3880 2480 3880 2560 {lab=sd5}
N 3880 2500 3920 2500 {lab=sd5}
N 3920 2560 3970 2560 {lab=vss}
N 4480 2110 4480 2040 {lab=vdd}
N 4480 2170 4480 2240 {lab=db}
N 4480 2140 4570 2140 {lab=vdd}
N 4570 2140 4570 2040 {lab=vdd}
N 3880 2590 3970 2590 {lab=vss}
N 4440 2140 4440 2195 {lab=rd}
N 4440 2195 3800 2195 {lab=rd}
N 3800 2195 3800 2590 {lab=rd}
N 3680 2590 3840 2590 {lab=rd}
N 3880 2620 3880 2690 {lab=vss}
N 3970 2310 3970 2690 {lab=vss}
N 3760 2240 4860 2240 {lab=db}
N 4820 2240 4820 2270 {lab=db}
N 4820 2330 4820 2690 {lab=vss}
N 5080 2110 5080 2040 {lab=vdd}
N 5080 2170 5080 2240 {lab=a1d}
N 5080 2140 5170 2140 {lab=vdd}
N 5170 2140 5170 2040 {lab=vdd}
N 5080 2310 5170 2310 {lab=vss}
N 5080 2240 5080 2280 {lab=a1d}
N 5040 2140 5040 2310 {lab=db}
N 5000 2310 5040 2310 {lab=db}
N 5080 2340 5080 2690 {lab=vss}
N 5170 2310 5170 2690 {lab=vss}
N 5080 2240 5460 2240 {lab=a1d}
N 5420 2240 5420 2270 {lab=a1d}
N 5420 2330 5420 2690 {lab=vss}
N 4860 2240 4930 2240 {lab=db}
N 4930 2240 4930 2310 {lab=db}
N 4930 2310 5000 2310 {lab=db}
N 5600 2280 5600 2240 {lab=a1d}
N 5880 2280 5880 2240 {lab=a1d}
N 5600 2340 5600 2380 {lab=dn}
N 5600 2380 5880 2380 {lab=dn}
N 5880 2380 5880 2340 {lab=dn}
N 5880 2380 6000 2380 {lab=dn}
N 5560 2310 5540 2310 {lab=vdd}
N 5840 2310 5820 2310 {lab=vss}
N 5600 2310 5690 2310 {lab=vss}
N 5880 2310 5970 2310 {lab=vdd}
N 6240 2110 6240 2040 {lab=vdd}
N 6240 2170 6240 2240 {lab=dnb}
N 6240 2140 6330 2140 {lab=vdd}
N 6330 2140 6330 2040 {lab=vdd}
N 6240 2310 6330 2310 {lab=vss}
N 6240 2240 6240 2280 {lab=dnb}
N 6200 2140 6200 2310 {lab=a1d}
N 6160 2310 6200 2310 {lab=a1d}
N 6240 2340 6240 2690 {lab=vss}
N 6330 2310 6330 2690 {lab=vss}
N 6240 2240 6620 2240 {lab=dnb}
N 5460 2240 6090 2240 {lab=a1d}
N 6090 2240 6090 2310 {lab=a1d}
N 6090 2310 6160 2310 {lab=a1d}
N 80 -100 6640 -100 {lab=vdd}
N 80 550 6640 550 {lab=vss}
N 80 2040 6640 2040 {lab=vdd}
N 80 2690 6640 2690 {lab=vss}
N 280 970 280 900 {lab=vdd}
N 280 1030 280 1100 {lab=rs}
N 280 1000 370 1000 {lab=vdd}
N 370 1000 370 900 {lab=vdd}
N 420 1170 510 1170 {lab=vss}
N 420 1100 420 1140 {lab=rs}
N 240 1000 240 1170 {lab=g1u}
N 240 1170 380 1170 {lab=g1u}
N 200 1170 240 1170 {lab=g1u}
N 420 1200 420 1280 {lab=ss1}
N 420 1220 460 1220 {lab=ss1}
N 460 1280 510 1280 {lab=vss}
N 640 970 640 900 {lab=vdd}
N 640 1030 640 1100 {lab=rs}
N 640 1000 730 1000 {lab=vdd}
N 730 1000 730 900 {lab=vdd}
N 420 1310 510 1310 {lab=vss}
N 600 1000 600 1040 {lab=g1d}
N 600 1040 300 1040 {lab=g1d}
N 300 1040 300 1310 {lab=g1d}
N 200 1310 380 1310 {lab=g1d}
N 420 1340 420 1420 {lab=ss2}
N 420 1360 460 1360 {lab=ss2}
N 460 1420 510 1420 {lab=vss}
N 1000 970 1000 900 {lab=vdd}
N 1000 1030 1000 1100 {lab=rs}
N 1000 1000 1090 1000 {lab=vdd}
N 1090 1000 1090 900 {lab=vdd}
N 420 1450 510 1450 {lab=vss}
N 960 1000 960 1055 {lab=g2u}
N 960 1055 320 1055 {lab=g2u}
N 320 1055 320 1450 {lab=g2u}
N 200 1450 380 1450 {lab=g2u}
N 420 1480 420 1560 {lab=ss3}
N 420 1500 460 1500 {lab=ss3}
N 460 1560 510 1560 {lab=vss}
N 1360 970 1360 900 {lab=vdd}
N 1360 1030 1360 1100 {lab=rs}
N 1360 1000 1450 1000 {lab=vdd}
N 1450 1000 1450 900 {lab=vdd}
N 420 1590 510 1590 {lab=vss}
N 1320 1000 1320 1070 {lab=g2d}
N 1320 1070 340 1070 {lab=g2d}
N 340 1070 340 1590 {lab=g2d}
N 200 1590 380 1590 {lab=g2d}
N 420 1620 420 1690 {lab=vss}
N 510 1170 510 1690 {lab=vss}
N 280 1100 1740 1100 {lab=rs}
N 1700 1100 1700 1130 {lab=rs}
N 1700 1190 1700 1690 {lab=vss}
N 1960 970 1960 900 {lab=vdd}
N 1960 1030 1960 1100 {lab=k1}
N 1960 1000 2050 1000 {lab=vdd}
N 2050 1000 2050 900 {lab=vdd}
N 1960 1170 2050 1170 {lab=vss}
N 1960 1100 1960 1140 {lab=k1}
N 1920 1000 1920 1170 {lab=rs}
N 1880 1170 1920 1170 {lab=rs}
N 1960 1200 1960 1690 {lab=vss}
N 2050 1170 2050 1690 {lab=vss}
N 1960 1100 2340 1100 {lab=k1}
N 2300 1100 2300 1130 {lab=k1}
N 2300 1190 2300 1690 {lab=vss}
N 1740 1100 1810 1100 {lab=rs}
N 1810 1100 1810 1170 {lab=rs}
N 1810 1170 1880 1170 {lab=rs}
N 2560 970 2560 900 {lab=vdd}
N 2560 1030 2560 1100 {lab=k2}
N 2560 1000 2650 1000 {lab=vdd}
N 2650 1000 2650 900 {lab=vdd}
N 2560 1170 2650 1170 {lab=vss}
N 2560 1100 2560 1140 {lab=k2}
N 2520 1000 2520 1170 {lab=k1}
N 2480 1170 2520 1170 {lab=k1}
N 2560 1200 2560 1690 {lab=vss}
N 2650 1170 2650 1690 {lab=vss}
N 2560 1100 2940 1100 {lab=k2}
N 2900 1100 2900 1130 {lab=k2}
N 2900 1190 2900 1690 {lab=vss}
N 2340 1100 2410 1100 {lab=k1}
N 2410 1100 2410 1170 {lab=k1}
N 2410 1170 2480 1170 {lab=k1}
N 3160 970 3160 900 {lab=vdd}
N 3160 1030 3160 1100 {lab=k3}
N 3160 1000 3250 1000 {lab=vdd}
N 3250 1000 3250 900 {lab=vdd}
N 3160 1170 3250 1170 {lab=vss}
N 3160 1100 3160 1140 {lab=k3}
N 3120 1000 3120 1170 {lab=k2}
N 3080 1170 3120 1170 {lab=k2}
N 3160 1200 3160 1690 {lab=vss}
N 3250 1170 3250 1690 {lab=vss}
N 3160 1100 3540 1100 {lab=k3}
N 3500 1100 3500 1130 {lab=k3}
N 3500 1190 3500 1690 {lab=vss}
N 2940 1100 3010 1100 {lab=k2}
N 3010 1100 3010 1170 {lab=k2}
N 3010 1170 3080 1170 {lab=k2}
N 3760 970 3760 900 {lab=vdd}
N 3760 1030 3760 1100 {lab=k4}
N 3760 1000 3850 1000 {lab=vdd}
N 3850 1000 3850 900 {lab=vdd}
N 3760 1170 3850 1170 {lab=vss}
N 3760 1100 3760 1140 {lab=k4}
N 3720 1000 3720 1170 {lab=k3}
N 3680 1170 3720 1170 {lab=k3}
N 3760 1200 3760 1690 {lab=vss}
N 3850 1170 3850 1690 {lab=vss}
N 3760 1100 4140 1100 {lab=k4}
N 4100 1100 4100 1130 {lab=k4}
N 4100 1190 4100 1690 {lab=vss}
N 3540 1100 3610 1100 {lab=k3}
N 3610 1100 3610 1170 {lab=k3}
N 3610 1170 3680 1170 {lab=k3}
N 4360 970 4360 900 {lab=vdd}
N 4360 1030 4360 1100 {lab=k5}
N 4360 1000 4450 1000 {lab=vdd}
N 4450 1000 4450 900 {lab=vdd}
N 4460 1170 4550 1170 {lab=vss}
N 4460 1100 4460 1140 {lab=k5}
N 4320 1000 4320 1170 {lab=k4}
N 4320 1170 4420 1170 {lab=k4}
N 4280 1170 4320 1170 {lab=k4}
N 4460 1200 4460 1280 {lab=sk5}
N 4460 1220 4500 1220 {lab=sk5}
N 4500 1280 4550 1280 {lab=vss}
N 4720 970 4720 900 {lab=vdd}
N 4720 1030 4720 1100 {lab=k5}
N 4720 1000 4810 1000 {lab=vdd}
N 4810 1000 4810 900 {lab=vdd}
N 4460 1310 4550 1310 {lab=vss}
N 4680 1000 4680 1040 {lab=rst}
N 4680 1040 4380 1040 {lab=rst}
N 4380 1040 4380 1310 {lab=rst}
N 4280 1310 4420 1310 {lab=rst}
N 4460 1340 4460 1690 {lab=vss}
N 4550 1170 4550 1690 {lab=vss}
N 4360 1100 5100 1100 {lab=k5}
N 5060 1100 5060 1130 {lab=k5}
N 5060 1190 5060 1690 {lab=vss}
N 4140 1100 4210 1100 {lab=k4}
N 4210 1100 4210 1170 {lab=k4}
N 4210 1170 4280 1170 {lab=k4}
N 0 1770 4240 1770 {lab=rst}
N 4240 1770 4240 1310 {lab=rst}
N 4240 1310 4280 1310 {lab=rst}
N 5320 970 5320 900 {lab=vdd}
N 5320 1030 5320 1100 {lab=rd}
N 5320 1000 5410 1000 {lab=vdd}
N 5410 1000 5410 900 {lab=vdd}
N 5320 1170 5410 1170 {lab=vss}
N 5320 1100 5320 1140 {lab=rd}
N 5280 1000 5280 1170 {lab=k5}
N 5240 1170 5280 1170 {lab=k5}
N 5320 1200 5320 1690 {lab=vss}
N 5410 1170 5410 1690 {lab=vss}
N 5320 1100 5700 1100 {lab=rd}
N 5660 1100 5660 1130 {lab=rd}
N 5660 1190 5660 1690 {lab=vss}
N 5100 1100 5170 1100 {lab=k5}
N 5170 1100 5170 1170 {lab=k5}
N 5170 1170 5240 1170 {lab=k5}
N 80 900 5720 900 {lab=vdd}
N 80 1690 5720 1690 {lab=vss}
N 40 -130 80 -130 {lab=vdd}
N 80 -130 80 -100 {lab=vdd}
N 40 2720 80 2720 {lab=vss}
N 80 2720 80 2690 {lab=vss}
C {ipin.sym} 0 170 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 2310 0 0 {name=p4 lab=fb}
C {ipin.sym} 0 1770 0 0 {name=p7 lab=rst}
C {opin.sym} 6000 240 0 0 {name=p2 lab=up}
C {opin.sym} 6620 100 0 0 {name=p3 lab=upb}
C {opin.sym} 6000 2380 0 0 {name=p5 lab=dn}
C {opin.sym} 6620 2240 0 0 {name=p6 lab=dnb}
C {iopin.sym} 40 -130 0 1 {name=p8 lab=vdd}
C {iopin.sym} 40 2720 0 1 {name=p9 lab=vss}
C {asap7/pfet.sym} 260 0 2 1 {name=NRp model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 260 170 0 0 {name=NRn model=nmos_lvt l=21n nfin=2}
C {lab_wire.sym} 590 100 0 0 {name=l1 sig_type=std_logic lab=rr}
C {capa.sym} 620 160 0 0 {name=Cw_rr value="\{cwire\}" m=1}
C {asap7/pfet.sym} 860 0 2 1 {name=NU1a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 960 170 0 0 {name=NU1c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 1020 250 0 0 {name=Cw_su1 value="\{cwire\}" m=1}
C {lab_wire.sym} 1010 220 0 0 {name=l2 sig_type=std_logic lab=su1}
C {asap7/pfet.sym} 1220 0 2 1 {name=NU1b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 960 310 0 0 {name=NU1d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 1550 100 0 0 {name=l3 sig_type=std_logic lab=g1u}
C {capa.sym} 1580 160 0 0 {name=Cw_g1u value="\{cwire\}" m=1}
C {lab_pin.sym} 800 310 0 0 {name=l4 sig_type=std_logic lab=ub}
C {asap7/pfet.sym} 1820 0 2 1 {name=NU2a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 1920 170 0 0 {name=NU2c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 1980 250 0 0 {name=Cw_su2 value="\{cwire\}" m=1}
C {lab_wire.sym} 1970 220 0 0 {name=l5 sig_type=std_logic lab=su2}
C {asap7/pfet.sym} 2180 0 2 1 {name=NU2b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 1920 310 0 0 {name=NU2d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 2510 100 0 0 {name=l6 sig_type=std_logic lab=g2u}
C {capa.sym} 2540 160 0 0 {name=Cw_g2u value="\{cwire\}" m=1}
C {lab_pin.sym} 1760 310 0 0 {name=l7 sig_type=std_logic lab=g3u}
C {asap7/pfet.sym} 2780 0 2 1 {name=NU3a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 2880 170 0 0 {name=NU3c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 2940 250 0 0 {name=Cw_su3 value="\{cwire\}" m=1}
C {lab_wire.sym} 2930 220 0 0 {name=l8 sig_type=std_logic lab=su3}
C {asap7/pfet.sym} 3140 0 2 1 {name=NU3b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 2880 310 0 0 {name=NU3d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 3470 100 0 0 {name=l9 sig_type=std_logic lab=g3u}
C {capa.sym} 3500 160 0 0 {name=Cw_g3u value="\{cwire\}" m=1}
C {lab_pin.sym} 2720 310 0 0 {name=l10 sig_type=std_logic lab=rd}
C {asap7/pfet.sym} 3740 0 2 1 {name=NU4a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 170 0 0 {name=NU4d model=nmos_lvt l=21n nfin=4}
C {capa.sym} 3920 250 0 0 {name=Cw_su4 value="\{cwire\}" m=1}
C {lab_wire.sym} 3910 220 0 0 {name=l11 sig_type=std_logic lab=su4}
C {asap7/pfet.sym} 4100 0 2 1 {name=NU4b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 310 0 0 {name=NU4e model=nmos_lvt l=21n nfin=4}
C {capa.sym} 3920 390 0 0 {name=Cw_su5 value="\{cwire\}" m=1}
C {lab_wire.sym} 3910 360 0 0 {name=l12 sig_type=std_logic lab=su5}
C {asap7/pfet.sym} 4460 0 2 1 {name=NU4c model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 450 0 0 {name=NU4f model=nmos_lvt l=21n nfin=4}
C {lab_wire.sym} 4790 100 0 0 {name=l13 sig_type=std_logic lab=ub}
C {capa.sym} 4820 160 0 0 {name=Cw_ub value="\{cwire\}" m=1}
C {lab_pin.sym} 3680 170 0 0 {name=l14 sig_type=std_logic lab=g1u}
C {lab_pin.sym} 3680 310 0 0 {name=l15 sig_type=std_logic lab=g2u}
C {lab_pin.sym} 3680 450 0 0 {name=l16 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3540 100 0 1 {name=l17 sig_type=std_logic lab=g3u}
C {asap7/pfet.sym} 5060 0 2 1 {name=NOU1p model=pmos_lvt l=21n nfin=3}
C {asap7/nfet.sym} 5060 170 0 0 {name=NOU1n model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 5390 100 0 0 {name=l18 sig_type=std_logic lab=a1u}
C {capa.sym} 5420 160 0 0 {name=Cw_a1u value="\{cwire\}" m=1}
C {asap7/nfet.sym} 5580 170 0 0 {name=NOU2n model=nmos_lvt l=21n nfin=3}
C {asap7/pfet.sym} 5860 170 0 0 {name=NOU2p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 5540 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 170 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5690 170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5970 170 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 6220 0 2 1 {name=NOU3p model=pmos_lvt l=21n nfin=3}
C {asap7/nfet.sym} 6220 170 0 0 {name=NOU3n model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 6550 100 0 0 {name=l23 sig_type=std_logic lab=upb}
C {asap7/pfet.sym} 260 2140 2 1 {name=NVp model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 260 2310 0 0 {name=NVn model=nmos_lvt l=21n nfin=2}
C {lab_wire.sym} 590 2240 0 0 {name=l24 sig_type=std_logic lab=vv}
C {capa.sym} 620 2300 0 0 {name=Cw_vv value="\{cwire\}" m=1}
C {asap7/pfet.sym} 860 2140 2 1 {name=ND1a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 960 2310 0 0 {name=ND1c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 1020 2390 0 0 {name=Cw_sd1 value="\{cwire\}" m=1}
C {lab_wire.sym} 1010 2360 0 0 {name=l25 sig_type=std_logic lab=sd1}
C {asap7/pfet.sym} 1220 2140 2 1 {name=ND1b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 960 2450 0 0 {name=ND1d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 1550 2240 0 0 {name=l26 sig_type=std_logic lab=g1d}
C {capa.sym} 1580 2300 0 0 {name=Cw_g1d value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2450 0 0 {name=l27 sig_type=std_logic lab=db}
C {asap7/pfet.sym} 1820 2140 2 1 {name=ND2a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 1920 2310 0 0 {name=ND2c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 1980 2390 0 0 {name=Cw_sd2 value="\{cwire\}" m=1}
C {lab_wire.sym} 1970 2360 0 0 {name=l28 sig_type=std_logic lab=sd2}
C {asap7/pfet.sym} 2180 2140 2 1 {name=ND2b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 1920 2450 0 0 {name=ND2d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 2510 2240 0 0 {name=l29 sig_type=std_logic lab=g2d}
C {capa.sym} 2540 2300 0 0 {name=Cw_g2d value="\{cwire\}" m=1}
C {lab_pin.sym} 1760 2450 0 0 {name=l30 sig_type=std_logic lab=g3d}
C {asap7/pfet.sym} 2780 2140 2 1 {name=ND3a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 2880 2310 0 0 {name=ND3c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 2940 2390 0 0 {name=Cw_sd3 value="\{cwire\}" m=1}
C {lab_wire.sym} 2930 2360 0 0 {name=l31 sig_type=std_logic lab=sd3}
C {asap7/pfet.sym} 3140 2140 2 1 {name=ND3b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 2880 2450 0 0 {name=ND3d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 3470 2240 0 0 {name=l32 sig_type=std_logic lab=g3d}
C {capa.sym} 3500 2300 0 0 {name=Cw_g3d value="\{cwire\}" m=1}
C {lab_pin.sym} 2720 2450 0 0 {name=l33 sig_type=std_logic lab=rd}
C {asap7/pfet.sym} 3740 2140 2 1 {name=ND4a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 2310 0 0 {name=ND4d model=nmos_lvt l=21n nfin=4}
C {capa.sym} 3920 2390 0 0 {name=Cw_sd4 value="\{cwire\}" m=1}
C {lab_wire.sym} 3910 2360 0 0 {name=l34 sig_type=std_logic lab=sd4}
C {asap7/pfet.sym} 4100 2140 2 1 {name=ND4b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 2450 0 0 {name=ND4e model=nmos_lvt l=21n nfin=4}
C {capa.sym} 3920 2530 0 0 {name=Cw_sd5 value="\{cwire\}" m=1}
C {lab_wire.sym} 3910 2500 0 0 {name=l35 sig_type=std_logic lab=sd5}
C {asap7/pfet.sym} 4460 2140 2 1 {name=ND4c model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 3860 2590 0 0 {name=ND4f model=nmos_lvt l=21n nfin=4}
C {lab_wire.sym} 4790 2240 0 0 {name=l36 sig_type=std_logic lab=db}
C {capa.sym} 4820 2300 0 0 {name=Cw_db value="\{cwire\}" m=1}
C {lab_pin.sym} 3680 2310 0 0 {name=l37 sig_type=std_logic lab=g1d}
C {lab_pin.sym} 3680 2450 0 0 {name=l38 sig_type=std_logic lab=g2d}
C {lab_pin.sym} 3680 2590 0 0 {name=l39 sig_type=std_logic lab=rd}
C {lab_pin.sym} 3540 2240 0 1 {name=l40 sig_type=std_logic lab=g3d}
C {asap7/pfet.sym} 5060 2140 2 1 {name=NOD1p model=pmos_lvt l=21n nfin=3}
C {asap7/nfet.sym} 5060 2310 0 0 {name=NOD1n model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 5390 2240 0 0 {name=l41 sig_type=std_logic lab=a1d}
C {capa.sym} 5420 2300 0 0 {name=Cw_a1d value="\{cwire\}" m=1}
C {asap7/nfet.sym} 5580 2310 0 0 {name=NOD2n model=nmos_lvt l=21n nfin=3}
C {asap7/pfet.sym} 5860 2310 0 0 {name=NOD2p model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 5540 2310 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 2310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5690 2310 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5970 2310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 6220 2140 2 1 {name=NOD3p model=pmos_lvt l=21n nfin=3}
C {asap7/nfet.sym} 6220 2310 0 0 {name=NOD3n model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 6550 2240 0 0 {name=l46 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 80 550 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2040 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 260 1000 2 1 {name=NS1a model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 400 1170 0 0 {name=NS1e model=nmos_lvt l=21n nfin=4}
C {capa.sym} 460 1250 0 0 {name=Cw_ss1 value="\{cwire\}" m=1}
C {lab_wire.sym} 450 1220 0 0 {name=l49 sig_type=std_logic lab=ss1}
C {asap7/pfet.sym} 620 1000 2 1 {name=NS1c model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 400 1310 0 0 {name=NS1f model=nmos_lvt l=21n nfin=4}
C {capa.sym} 460 1390 0 0 {name=Cw_ss2 value="\{cwire\}" m=1}
C {lab_wire.sym} 450 1360 0 0 {name=l50 sig_type=std_logic lab=ss2}
C {asap7/pfet.sym} 980 1000 2 1 {name=NS1b model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 400 1450 0 0 {name=NS1g model=nmos_lvt l=21n nfin=4}
C {capa.sym} 460 1530 0 0 {name=Cw_ss3 value="\{cwire\}" m=1}
C {lab_wire.sym} 450 1500 0 0 {name=l51 sig_type=std_logic lab=ss3}
C {asap7/pfet.sym} 1340 1000 2 1 {name=NS1d model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 400 1590 0 0 {name=NS1h model=nmos_lvt l=21n nfin=4}
C {lab_wire.sym} 1670 1100 0 0 {name=l52 sig_type=std_logic lab=rs}
C {capa.sym} 1700 1160 0 0 {name=Cw_rs value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l53 sig_type=std_logic lab=g1u}
C {lab_pin.sym} 200 1310 0 0 {name=l54 sig_type=std_logic lab=g1d}
C {lab_pin.sym} 200 1450 0 0 {name=l55 sig_type=std_logic lab=g2u}
C {lab_pin.sym} 200 1590 0 0 {name=l56 sig_type=std_logic lab=g2d}
C {asap7/pfet.sym} 1940 1000 2 1 {name=NK1p model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 1940 1170 0 0 {name=NK1n model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2270 1100 0 0 {name=l57 sig_type=std_logic lab=k1}
C {capa.sym} 2300 1160 0 0 {name=Cw_k1 value="\{cwire\}" m=1}
C {asap7/pfet.sym} 2540 1000 2 1 {name=NK2p model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 2540 1170 0 0 {name=NK2n model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 2870 1100 0 0 {name=l58 sig_type=std_logic lab=k2}
C {capa.sym} 2900 1160 0 0 {name=Cw_k2 value="\{cwire\}" m=1}
C {asap7/pfet.sym} 3140 1000 2 1 {name=NK3p model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 3140 1170 0 0 {name=NK3n model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 3470 1100 0 0 {name=l59 sig_type=std_logic lab=k3}
C {capa.sym} 3500 1160 0 0 {name=Cw_k3 value="\{cwire\}" m=1}
C {asap7/pfet.sym} 3740 1000 2 1 {name=NK4p model=pmos_lvt l=21n nfin=1}
C {asap7/nfet.sym} 3740 1170 0 0 {name=NK4n model=nmos_lvt l=21n nfin=1}
C {lab_wire.sym} 4070 1100 0 0 {name=l60 sig_type=std_logic lab=k4}
C {capa.sym} 4100 1160 0 0 {name=Cw_k4 value="\{cwire\}" m=1}
C {asap7/pfet.sym} 4340 1000 2 1 {name=NK5a model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 4440 1170 0 0 {name=NK5c model=nmos_lvt l=21n nfin=3}
C {capa.sym} 4500 1250 0 0 {name=Cw_sk5 value="\{cwire\}" m=1}
C {lab_wire.sym} 4490 1220 0 0 {name=l61 sig_type=std_logic lab=sk5}
C {asap7/pfet.sym} 4700 1000 2 1 {name=NK5b model=pmos_lvt l=21n nfin=2}
C {asap7/nfet.sym} 4440 1310 0 0 {name=NK5d model=nmos_lvt l=21n nfin=3}
C {lab_wire.sym} 5030 1100 0 0 {name=l62 sig_type=std_logic lab=k5}
C {capa.sym} 5060 1160 0 0 {name=Cw_k5 value="\{cwire\}" m=1}
C {asap7/pfet.sym} 5300 1000 2 1 {name=NK6p model=pmos_lvt l=21n nfin=4}
C {asap7/nfet.sym} 5300 1170 0 0 {name=NK6n model=nmos_lvt l=21n nfin=4}
C {lab_wire.sym} 5630 1100 0 0 {name=l63 sig_type=std_logic lab=rd}
C {capa.sym} 5660 1160 0 0 {name=Cw_rd value="\{cwire\}" m=1}
C {lab_pin.sym} 5700 1100 0 1 {name=l64 sig_type=std_logic lab=rd}
C {lab_pin.sym} 80 900 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1690 0 0 {name=l66 sig_type=std_logic lab=vss}
T {REF SIDE} 0 -180 0 0 0.25 0.25 {}
T {R = not ref; 2 fins: sharp edge into G1 whatever} 385 -12 0 0 0.15 0.15 {}
T {ref's source} 385 0 0 0 0.15 0.15 {}
T {as the pmos} 385 158 0 0 0.15 0.15 {}
T {G1 pull-up on R low; 2 fins (ASAP7 pmos is the} 985 -12 0 0 0.15 0.15 {}
T {stronger device)} 985 0 0 0 0.15 0.15 {}
T {G1 series pull-down; 3 fins so the stack of two} 1085 158 0 0 0.15 0.15 {}
T {matches the pmos} 1085 170 0 0 0.15 0.15 {}
T {G1 pull-up on ub low} 1345 -12 0 0 0.15 0.15 {}
T {second of the stack} 1085 298 0 0 0.15 0.15 {}
T {latch gate, same size as G1} 1945 -12 0 0 0.15 0.15 {}
T {stack of two} 2045 158 0 0 0.15 0.15 {}
T {latch gate} 2305 -12 0 0 0.15 0.15 {}
T {stack of two} 2045 298 0 0 0.15 0.15 {}
T {latch gate} 2905 -12 0 0 0.15 0.15 {}
T {stack of two} 3005 158 0 0 0.15 0.15 {}
T {rd low sets G3 high (reset)} 3265 -12 0 0 0.15 0.15 {}
T {stack of two} 3005 298 0 0 0.15 0.15 {}
T {output gate pull-up: ends the up pulse on rd low} 3865 -12 0 0 0.15 0.15 {}
T {stack of three: 4 fins so ub falls as fast as a} 3985 158 0 0 0.15 0.15 {}
T {2-fin inverter} 3985 170 0 0 0.15 0.15 {}
T {pull-up on G2 low} 4225 -12 0 0 0.15 0.15 {}
T {stack of three} 3985 298 0 0 0.15 0.15 {}
T {pull-up on rd low (reset)} 4585 -12 0 0 0.15 0.15 {}
T {stack of three} 3985 438 0 0 0.15 0.15 {}
T {first output inverter: drives the gate and the upb} 5185 -12 0 0 0.15 0.15 {}
T {inverter} 5185 0 0 0 0.15 0.15 {}
T {as the pmos} 5185 158 0 0 0.15 0.15 {}
T {always-on transmission gate: the delay of one} 5615 212 0 0 0.15 0.15 {}
T {inverter, so up and upb cross together} 5615 224 0 0 0.15 0.15 {}
T {pmos half of the always-on gate} 5895 212 0 0 0.15 0.15 {}
T {upb inverter: 3 fins, about the drive of the gate} 6345 -12 0 0 0.15 0.15 {}
T {beside it} 6345 0 0 0 0.15 0.15 {}
T {as the pmos} 6345 158 0 0 0.15 0.15 {}
T {FB SIDE} 0 1960 0 0 0.25 0.25 {}
T {V = not fb, same as the ref side so the two paths} 385 2128 0 0 0.15 0.15 {}
T {match} 385 2140 0 0 0.15 0.15 {}
T {as the pmos} 385 2298 0 0 0.15 0.15 {}
T {as NU1a} 985 2128 0 0 0.15 0.15 {}
T {as NU1c} 1085 2298 0 0 0.15 0.15 {}
T {as NU1b} 1345 2128 0 0 0.15 0.15 {}
T {as NU1d} 1085 2438 0 0 0.15 0.15 {}
T {as NU2a} 1945 2128 0 0 0.15 0.15 {}
T {as NU2c} 2045 2298 0 0 0.15 0.15 {}
T {as NU2b} 2305 2128 0 0 0.15 0.15 {}
T {as NU2d} 2045 2438 0 0 0.15 0.15 {}
T {as NU3a} 2905 2128 0 0 0.15 0.15 {}
T {as NU3c} 3005 2298 0 0 0.15 0.15 {}
T {as NU3b} 3265 2128 0 0 0.15 0.15 {}
T {as NU3d} 3005 2438 0 0 0.15 0.15 {}
T {as NU4a} 3865 2128 0 0 0.15 0.15 {}
T {as NU4d} 3985 2298 0 0 0.15 0.15 {}
T {as NU4b} 4225 2128 0 0 0.15 0.15 {}
T {as NU4e} 3985 2438 0 0 0.15 0.15 {}
T {as NU4c} 4585 2128 0 0 0.15 0.15 {}
T {as NU4f} 3985 2578 0 0 0.15 0.15 {}
T {as NOU1p} 5185 2128 0 0 0.15 0.15 {}
T {as NOU1n} 5185 2298 0 0 0.15 0.15 {}
T {as NOU2n} 5615 2352 0 0 0.15 0.15 {}
T {as NOU2p} 5895 2352 0 0 0.15 0.15 {}
T {as NOU3p} 6345 2128 0 0 0.15 0.15 {}
T {as NOU3n} 6345 2298 0 0 0.15 0.15 {}
T {RESET AND DELAY} 0 820 0 0 0.25 0.25 {}
T {four parallel pull-ups: 1 fin each keeps the rs} 385 988 0 0 0.15 0.15 {}
T {load small} 385 1000 0 0 0.15 0.15 {}
T {stack of four: 4 fins each so rs falls in about} 525 1158 0 0 0.15 0.15 {}
T {one gate delay} 525 1170 0 0 0.15 0.15 {}
T {pull-up} 745 988 0 0 0.15 0.15 {}
T {stack of four (sides alternate so both see the} 525 1298 0 0 0.15 0.15 {}
T {same stack position mix)} 525 1310 0 0 0.15 0.15 {}
T {pull-up} 1105 988 0 0 0.15 0.15 {}
T {stack of four} 525 1438 0 0 0.15 0.15 {}
T {pull-up} 1465 988 0 0 0.15 0.15 {}
T {stack of four} 525 1578 0 0 0.15 0.15 {}
T {delay stage 1: 1 fin, slow on purpose (dead-zone} 2065 988 0 0 0.15 0.15 {}
T {delay)} 2065 1000 0 0 0.15 0.15 {}
T {delay stage 1} 2065 1158 0 0 0.15 0.15 {}
T {delay stage 2} 2665 988 0 0 0.15 0.15 {}
T {delay stage 2} 2665 1158 0 0 0.15 0.15 {}
T {delay stage 3} 3265 988 0 0 0.15 0.15 {}
T {delay stage 3} 3265 1158 0 0 0.15 0.15 {}
T {delay stage 4} 3865 988 0 0 0.15 0.15 {}
T {delay stage 4} 3865 1158 0 0 0.15 0.15 {}
T {k5 = nand(rsdel, rst): high (reset) when rs fell} 4465 988 0 0 0.15 0.15 {}
T {or rst is low} 4465 1000 0 0 0.15 0.15 {}
T {stack of two} 4565 1158 0 0 0.15 0.15 {}
T {rst low forces the reset} 4825 988 0 0 0.15 0.15 {}
T {stack of two} 4565 1298 0 0 0.15 0.15 {}
T {rd driver: drives 6 gates on both sides, 4 fins} 5425 988 0 0 0.15 0.15 {}
T {rd driver} 5425 1158 0 0 0.15 0.15 {}
