* PLEAT feedback divider, hand-written level above the leaves presc23 and swallow: N = 2P + S VCO cycles per fb
* period (P = 5..8 as p3..p0, S = 0/1 as s). ck: the VCO clock, rail to rail. rst high: the swallow counter is reset
* with mc held low, so the prescaler divides by 2 and pout = ck/2 feeds the frequency counter. fb: one rising edge
* every N VCO cycles, retimed by pout. pout: the prescaler output (its rising edge ends each prescaler cycle).
.subckt divider ck p3 p2 p1 p0 s rst fb pout vdd vss
* TSPC 2/3 prescaler, mc high: divide by 3
xpresc ck mc pout vdd vss presc23
* pulse-swallow counter: P and S loaded at its terminal count, mc high for one prescaler cycle in each fb period when S = 1
xswallow pout p3 p2 p1 p0 s rst fb mc vdd vss swallow
.ends
