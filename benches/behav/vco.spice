* Behavioural VCO (bench stand-in): quadrature integrator pair with amplitude control,
* f = f0(band, trim) + KVCO*(vctrl - 0.35 V), band 0 centre 4.04 GHz, 215 MHz a band, trim 8% a code about code 4.
.subckt vco vctrl vfix en1 en2 en3 en4 en5 en6 en7 shaped trim2 trim1 trim0 ib ck ckb vdd vss
.param kvco=1.05e9
Bw w vss V={ (4.04e9 - 215e6*((v(en1)>0.35)+(v(en2)>0.35)+(v(en3)>0.35)+(v(en4)>0.35)+(v(en5)>0.35)+(v(en6)>0.35)+(v(en7)>0.35)))
+ * (1 + 0.08*(4*(v(trim2)>0.35) + 2*(v(trim1)>0.35) + (v(trim0)>0.35) - 4)) + kvco*(v(vctrl)-0.35) }
Bx vss x I={ -6.283185307*v(w)*1e-9*v(y) + 2*(1 - v(x)*v(x) - v(y)*v(y))*v(x) }
Cx x vss 1e-9
By vss y I={ 6.283185307*v(w)*1e-9*v(x) + 2*(1 - v(x)*v(x) - v(y)*v(y))*v(y) }
Cy y vss 1e-9
Bck ck vss V={ v(vdd)/2*(1 + tanh(30*v(y))) }
Bckb ckb vss V={ v(vdd)/2*(1 - tanh(30*v(y))) }
* a 10 ps kick starts it (an .ic inside a subcircuit crashes ngspice 45)
Ikick vss x PULSE(0 0.1 0 1p 1p 10p 1)
.ends
