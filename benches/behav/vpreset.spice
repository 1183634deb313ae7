* Behavioural preset (bench stand-in): while en is high, pulls vcp to the selected tap through 50 ohm.
.subckt vpreset vcp vmid vlo vhi sel1 sel0 en vdd vss
Bp vcp vss I={ (v(en)>0.35) * (v(vcp) - ((v(sel1)>0.35) ? v(vhi) : ((v(sel0)>0.35) ? v(vlo) : v(vmid)))) / 50 }
.ends
