* Behavioural bias (bench stand-in): sinks of I_u = 60 uA and 20 uA that fade out near vss (so an unloaded pin is
* not a floating node), taps at vdd*(0.5, 0.2/0.7, 0.5/0.7).
.subckt bias en vdd vss iref ib_ring ib_misc vmid vlo vhi
Biref iref vss I={60u*tanh(v(iref)/0.05)}
Bring ib_ring vss I={20u*tanh(v(ib_ring)/0.05)}
Bmisc ib_misc vss I={20u*tanh(v(ib_misc)/0.05)}
Bmid vmid vss V={v(vdd)*0.5}
Blo vlo vss V={v(vdd)*0.2/0.7}
Bhi vhi vss V={v(vdd)*0.5/0.7}
.ends
