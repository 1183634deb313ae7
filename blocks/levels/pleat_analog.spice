* PLEAT analog top level: every analog leaf of the PLL, hand-written. The logic (clk_ref domain) drives the codes
* and reads inwin, side, ref_ok, ack and the counter; until it exists, the benches drive the codes themselves.
*
* Signal path: ref -> pfd -> cp -> lf (vcp -> vctrl) -> vco -> divider -> fb -> pfd; vco -> bypass_mux -> outbuf.
* refmon's ref_ok holds the PFD reset (its rst is active low) the moment the reference stops (design-review F6).
.subckt pleat_analog ref clk_out
+ bias_en cp_en preset_en preset_sel1 preset_sel0
+ en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 pump2 pump1 pump0 p3 p2 p1 p0 s div_rst
+ fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2 q1 q0 bp_sel bp_rst_n inwin side ref_ok ack vdd vss
* bias: pump reference, ring reference, the preset taps and the fallback bias vfix = vmid
xbias bias_en vdd vss iref ib_ring ib_misc vmid vlo vhi bias
* reference monitor, phase detector and its lock window
xrefmon ref ref_ok vdd vss refmon
xpfd ref fb ref_ok up upb dn dnb vdd vss pfd
xlockwin up dn ref inwin side vdd vss lockwin
* charge pump (Icp = I_u*(10 + pump)), preset for the searches, third-order filter
xcp up upb dn dnb pump2 pump1 pump0 cp_en iref vcp vdd vss cp
xpreset vcp vmid vlo vhi preset_sel1 preset_sel0 preset_en vdd vss vpreset
xlf vcp vctrl vss lf
* ring VCO with its band bank (fallback bias vfix = vmid)
xvco vctrl vmid en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib_ring ck ckb vdd vss vco
* dummy load on the complementary output, about the 27 gate fins that ck drives (presc23 23, mux 4): the buffer's
* two outputs switch alike, and ckb is not left as a bare node (unloaded, ngspice lost its step there at ff)
Cckb_dummy ckb vss {1.2f*cspread}
* feedback divider N = 2P + S, and the frequency counter on the prescaler output
xdiv ck p3 p2 p1 p0 s div_rst fb pout vdd vss divider
xfcount pout fc_gate fc_clr q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount
* output: glitch-free bypass to the reference, and the output buffer
xmux ck ref bp_sel bp_rst_n ckmux ack vdd vss bypass_mux
xoutbuf ckmux clk_out vdd vss outbuf
.ends
