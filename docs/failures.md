# PLEAT design failures

Each design failure met on the way: what failed, its cause, its fix. Newest last.


## presc23: first TSPC draft divided by 1 (out toggled every ck cycle) even at 2 GHz, tt
Cause: charge sharing on the dynamic nodes. The stage-1 clock pmos sat at the vdd end of the stack, so when q1b fell
while ck was high the charged stack node f1x dumped into a1 (0.26 V), which half-opened the evaluate device and
discharged b1; the stage-3 data nmos sat next to q1b, so the discharged foot node pulled q1b from 0.70 to 0.57 V
while ck was low. Fix: the clock device next to the dynamic node in stages 1 and 3 (vdd - logic pmos - ck pmos - a;
q - ck nmos - data nmos - vss); the prescaler then divides by 2 and 3 correctly from 2 to 12 GHz at tt.
