* Behavioural lock window (bench stand-in): inwin high, side low; the loop bench measures phase error itself.
.subckt lockwin up dn ref inwin side vdd vss
Bin inwin vss V={v(vdd)}
Bside side vss V=0
.ends
