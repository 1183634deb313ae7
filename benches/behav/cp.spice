* Behavioural charge pump (bench stand-in): Icp = I_u*(10 + pump), I_u = 60 uA, steered by smooth switches.
.subckt cp up upb dn dnb pump2 pump1 pump0 en iref vcp vdd vss
.param iu=60u
Bcp vss vcp I={iu*(10 + 4*(v(pump2)>0.35) + 2*(v(pump1)>0.35) + (v(pump0)>0.35))
+ * (v(en)>0.35) * (0.5*(1+tanh(40*(v(up)-0.35))) - 0.5*(1+tanh(40*(v(dn)-0.35))))}
.ends
