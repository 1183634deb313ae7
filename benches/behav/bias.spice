* Behavioural bias (bench stand-in): the ring's 20 uA sink (always loaded by the VCO), and sinks of I_u = 60 uA
* and 20 uA that fade out near vss (so an unloaded pin is
* not a floating node), taps at vdd*(0.5, 0.2/0.7, 0.5/0.7).
.subckt bias en vdd vss iref ib_ring ib_misc vmid vlo vhi
Biref iref vss I={60u*tanh(v(iref)/0.05)}
Iring ib_ring vss 20u
Bmisc ib_misc vss I={20u*tanh(v(ib_misc)/0.05)}
* output capacitance of each sink, as the leaf's mirror would have
Ciref iref vss 20f
Cring ib_ring vss 20f
Cmisc ib_misc vss 20f
Bmid vmid vss V={v(vdd)*0.5}
Blo vlo vss V={v(vdd)*0.2/0.7}
Bhi vhi vss V={v(vdd)*0.5/0.7}
.ends
