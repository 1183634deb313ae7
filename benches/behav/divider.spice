* Behavioural divider (bench stand-in): XSPICE d_fdiv by 16 (the loop bench's N; p and s are not read), its clock
* gated off while rst is high so that it starts counting at the release.
.subckt divider ck p3 p2 p1 p0 s rst fb pout vdd vss
aadc [ck rst] [ckd rstd] div_adc
ainv rstd nrstd div_inv
aand [ckd nrstd] ckg div_and
adiv ckg fbd div16
ap2 ckg pd div2
adac [fbd pd] [fb pout] div_dac
.model div_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model div_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)
.model div_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-12)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10e-12 t_fall=10e-12)
.ends
