* PLEAT vco: four-stage differential ring with its shaped band bank, 3-bit trim and output buffer (instances only).
* Ports: vctrl (0.15-0.55 V, f rises with it), vfix (fallback plate bias = vmid), en1..en7 (thermometer: band b =
* branches 1..b in), shaped (high: the bank's plates on vctrl; low: on vfix, fallback), trim2..0 (MSB first, higher =
* faster), ib (the bias sinks Iring = 2 I_u = 120 uA from this pin), ck/ckb (rail to rail from ring_buf), vdd, vss.
* 325 transistors: 4 ring_stage x 16, ring_trim 51, ring_buf 12, 64 bank_cell x 3, bank_bias 6.
*
* Ring: stage k drives nodes pk/nk; the wrap p4/n4 -> stage 1 is crossed (the odd inversion). ring_buf on p4/n4.
* Bank: every node carries a base cell (en tied to vdd) and seven switched cells, one per branch; a cell is in while
* its en is high. All varactor plates share the net bp, which bank_bias puts on vctrl or vfix. Sizes by the ring
* form of the four-step procedure of 'A 90nm, Low Power VCO with Reduced KVCO and Sub-band Spacing Variation'
* (section IV-A), on the true varactor curve (plates on vctrl through a transmission gate):
* step 0: f(C) of the ring with ideal C on every node (tt, mid trim 100): f = 68.9 GHz fF / (3.3 fF + C).
*   Cell units by ring runs of the whole bank (equivalent C a node, tt): a varactor fin pair (slvt + sram) adds
*   76 mfF at 0.20 V and 36 at 0.50 V in, 37 out; a fixed fin 29 mfF more in than out (16 out).
* then for n = 1..7: f_max,n = f_max,n-1 - f_res (0.66 of the narrower span in bands 0-4, 0.62 below);
*   C_min,n = C(f_max,n); f_min,n = f_max,n - span (384 MHz in band 0 to 300 MHz in band 7, KVCO 1.28 to 1.0
*   GHz/V, so that the top band keeps its overlap); C_max,n = C(f_min,n); branch n adds dC_min,n at 0.50 V
*   and dC_max,n at 0.20 V: pairs = (dC_max - dC_min) / 40 mfF, fixed fins = (dC_min - 36 mfF pairs) / 29 mfF;
*   the base takes band 0 less the seven out cells. The pairs were then raised by a quarter (ring runs of the
*   whole bank read the spans a fifth short), which the bands bench read as KVCO 1.4-2.2 GHz/V at vmid. Every
*   cell now has 0.8 of those pairs, and the base's fixed fins carry the C at 0.50 V that the removed pairs held
*   (36.5 mfF a pair, 45 a fixed fin), so band tops and steps stay and spans shrink by 0.8.
* Trim target (bench bands, the logic's rule): band 4 at 0.35 V, 3.099 GHz = 198 counts of floor(f/2 * 128 ns).
* Target table (tt, after trim; f_min and C_max are the plan's, before the 0.8 on the pairs), added C per node:
*  band  f_max GHz  f_min GHz  C_min fF  C_max fF  ns  nr  nf
*  0     4.203      3.819      13.09     14.74     43  43  69   (base)
*  1     3.957      3.585      14.11     15.92     4   4   26
*  2     3.720      3.360      15.22     17.21     6   6   26
*  3     3.490      3.142      16.44     18.63     6   6   29
*  4     3.268      2.932      17.78     20.20     6   6   32
*  5     3.067      2.743      19.16     21.82     6   6   33
*  6     2.874      2.562      20.67     23.59     7   7   36
*  7     2.688      2.388      22.33     25.55     8   8   40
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
* plate select of the whole bank
xbb shaped vctrl vfix bp vdd vss bank_bias
* base cell on every node: band 0 3.819-4.203 GHz
xc0p1 p1 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0n1 n1 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0p2 p2 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0n2 n2 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0p3 p3 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0n3 n3 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0p4 p4 bp vdd vss bank_cell ns=43 nr=43 nf=69
xc0n4 n4 bp vdd vss bank_cell ns=43 nr=43 nf=69
* branch 1: band 1 3.585-3.957 GHz
xc1p1 p1 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1n1 n1 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1p2 p2 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1n2 n2 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1p3 p3 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1n3 n3 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1p4 p4 bp en1 vss bank_cell ns=4 nr=4 nf=26
xc1n4 n4 bp en1 vss bank_cell ns=4 nr=4 nf=26
* branch 2: band 2 3.360-3.720 GHz
xc2p1 p1 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2n1 n1 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2p2 p2 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2n2 n2 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2p3 p3 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2n3 n3 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2p4 p4 bp en2 vss bank_cell ns=6 nr=6 nf=26
xc2n4 n4 bp en2 vss bank_cell ns=6 nr=6 nf=26
* branch 3: band 3 3.142-3.490 GHz
xc3p1 p1 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3n1 n1 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3p2 p2 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3n2 n2 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3p3 p3 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3n3 n3 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3p4 p4 bp en3 vss bank_cell ns=6 nr=6 nf=29
xc3n4 n4 bp en3 vss bank_cell ns=6 nr=6 nf=29
* branch 4: band 4 2.932-3.268 GHz
xc4p1 p1 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4n1 n1 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4p2 p2 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4n2 n2 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4p3 p3 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4n3 n3 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4p4 p4 bp en4 vss bank_cell ns=6 nr=6 nf=32
xc4n4 n4 bp en4 vss bank_cell ns=6 nr=6 nf=32
* branch 5: band 5 2.743-3.067 GHz
xc5p1 p1 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5n1 n1 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5p2 p2 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5n2 n2 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5p3 p3 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5n3 n3 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5p4 p4 bp en5 vss bank_cell ns=6 nr=6 nf=33
xc5n4 n4 bp en5 vss bank_cell ns=6 nr=6 nf=33
* branch 6: band 6 2.562-2.874 GHz
xc6p1 p1 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6n1 n1 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6p2 p2 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6n2 n2 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6p3 p3 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6n3 n3 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6p4 p4 bp en6 vss bank_cell ns=7 nr=7 nf=36
xc6n4 n4 bp en6 vss bank_cell ns=7 nr=7 nf=36
* branch 7: band 7 2.388-2.688 GHz
xc7p1 p1 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7n1 n1 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7p2 p2 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7n2 n2 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7p3 p3 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7n3 n3 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7p4 p4 bp en7 vss bank_cell ns=8 nr=8 nf=40
xc7n4 n4 bp en7 vss bank_cell ns=8 nr=8 nf=40
.ends
