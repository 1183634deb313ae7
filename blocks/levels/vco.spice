* PLEAT vco: four-stage differential ring with its shaped band bank, 3-bit trim and output buffer (instances only).
* Ports: vctrl (0.15-0.55 V, f rises with it), vfix (fallback plate bias = vmid), en1..en7 (thermometer: band b =
* branches 1..b in), shaped (high: in-branches' plates on vctrl; low: on vfix, fallback), trim2..0 (MSB first, higher =
* faster), ib (the bias sinks Iring = 2 I_u = 120 uA from this pin), ck/ckb (rail to rail from ring_buf), vdd, vss.
* 511 transistors: 4 ring_stage x 16, ring_trim 51, ring_buf 12, 64 vbranch x 6.
*
* Ring: stage k drives nodes pk/nk; the wrap p4/n4 -> stage 1 is crossed (the odd inversion). ring_buf on p4/n4.
* Bank: every node carries a base branch (a vbranch with en and shaped tied high: on vctrl in both modes) and seven
* switched branches. Sizes by the ring form of the four-step procedure of 'A 90nm, Low Power VCO with Reduced KVCO
* and Sub-band Spacing Variation' (section IV-A):
* step 0: f(C) of the ring with ideal C on every node (tt, mid trim 100), taken 3.7 % slow so that the trim's range
*   sits between ss and ff; the unit fins of a branch by ring runs (equivalent C): varactor fin 0.0397 fF at 0.15 V,
*   0.0274 at 0.35 V, 0.0044 at 0.55 V; fixed fin 0.0506 fF; switch parasitics 0.009 (0.15 V) / 0.033 (0.55 V) fF;
*   an out branch leaves 0.16 + 0.0025 fF a fin.
* then for n = 1..7: f_max,n = f_max,n-1 - f_res (215 MHz); C_min,n = C(f_max,n); f_min,n = f_max,n - span (420 MHz);
*   C_max,n = C(f_min,n); branch n adds dC_min,n at 0.55 V and dC_max,n at 0.15 V (in minus out):
*   nfv = (dC_max - dC_min + 0.024)/0.0353, nff = (dC_min - 0.033 - 0.0019 nfv + 0.16)/0.0481;
*   the base takes band 0 less the seven out branches.
* Trim target (bench bands, the logic's rule): band 4 at 0.35 V, 3.099 GHz = 198 counts of floor(f/2 * 128 ns).
* Target table (tt, after trim), added C per node:
*  band  f_max GHz  f_min GHz  C_min fF  C_max fF  dC_min fF  dC_max fF  nfv  nff
*  0     4.230      3.810      11.07     12.66     11.07      12.66      46  179   (base)
*  1     4.015      3.595      11.84     13.63      0.77       0.96       6   19
*  2     3.800      3.380      12.70     14.71      0.86       1.09       7   20
*  3     3.585      3.165      13.67     15.94      0.97       1.23       8   22
*  4     3.370      2.950      14.76     17.35      1.09       1.41      10   25
*  5     3.155      2.735      16.00     18.99      1.24       1.63      12   28
*  6     2.940      2.520      17.42     20.90      1.42       1.91      15   32
*  7     2.725      2.305      19.07     23.17      1.65       2.27      18   36
.subckt vco vctrl vfix en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib ck ckb vdd vss
* bias and trim of the ring's drive (starving headers and footers)
xtrim ib trim2 trim1 trim0 vtp vtn vdd vss ring_trim
* the ring: four stages, crossed wrap
xs1 n4 p4 p1 n1 vtp vtn vdd vss ring_stage
xs2 p1 n1 p2 n2 vtp vtn vdd vss ring_stage
xs3 p2 n2 p3 n3 vtp vtn vdd vss ring_stage
xs4 p3 n3 p4 n4 vtp vtn vdd vss ring_stage
* ring to rail-to-rail clock
xbuf p4 n4 ck ckb vdd vss ring_buf
* base branch on every node: band 0 3.810-4.230 GHz; nfv 46, nff 179
xb0p1 p1 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0n1 n1 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0p2 p2 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0n2 n2 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0p3 p3 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0n3 n3 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0p4 p4 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
xb0n4 n4 vctrl vfix vdd vdd vdd vss vbranch nfv=46 nff=179
* branch 1: band 1 3.595-4.015 GHz; nfv 6 (dC_max - dC_min), nff 19 (dC_min)
xb1p1 p1 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1n1 n1 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1p2 p2 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1n2 n2 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1p3 p3 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1n3 n3 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1p4 p4 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
xb1n4 n4 vctrl vfix en1 shaped vdd vss vbranch nfv=6 nff=19
* branch 2: band 2 3.380-3.800 GHz; nfv 7 (dC_max - dC_min), nff 20 (dC_min)
xb2p1 p1 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2n1 n1 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2p2 p2 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2n2 n2 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2p3 p3 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2n3 n3 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2p4 p4 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
xb2n4 n4 vctrl vfix en2 shaped vdd vss vbranch nfv=7 nff=20
* branch 3: band 3 3.165-3.585 GHz; nfv 8 (dC_max - dC_min), nff 22 (dC_min)
xb3p1 p1 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3n1 n1 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3p2 p2 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3n2 n2 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3p3 p3 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3n3 n3 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3p4 p4 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
xb3n4 n4 vctrl vfix en3 shaped vdd vss vbranch nfv=8 nff=22
* branch 4: band 4 2.950-3.370 GHz; nfv 10 (dC_max - dC_min), nff 25 (dC_min)
xb4p1 p1 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4n1 n1 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4p2 p2 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4n2 n2 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4p3 p3 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4n3 n3 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4p4 p4 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
xb4n4 n4 vctrl vfix en4 shaped vdd vss vbranch nfv=10 nff=25
* branch 5: band 5 2.735-3.155 GHz; nfv 12 (dC_max - dC_min), nff 28 (dC_min)
xb5p1 p1 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5n1 n1 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5p2 p2 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5n2 n2 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5p3 p3 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5n3 n3 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5p4 p4 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
xb5n4 n4 vctrl vfix en5 shaped vdd vss vbranch nfv=12 nff=28
* branch 6: band 6 2.520-2.940 GHz; nfv 15 (dC_max - dC_min), nff 32 (dC_min)
xb6p1 p1 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6n1 n1 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6p2 p2 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6n2 n2 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6p3 p3 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6n3 n3 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6p4 p4 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
xb6n4 n4 vctrl vfix en6 shaped vdd vss vbranch nfv=15 nff=32
* branch 7: band 7 2.305-2.725 GHz; nfv 18 (dC_max - dC_min), nff 36 (dC_min)
xb7p1 p1 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7n1 n1 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7p2 p2 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7n2 n2 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7p3 p3 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7n3 n3 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7p4 p4 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
xb7n4 n4 vctrl vfix en7 shaped vdd vss vbranch nfv=18 nff=36
.ends
