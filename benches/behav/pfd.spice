* Behavioural tri-state PFD (bench stand-in): two XSPICE D flip-flops, reset by AND(up, dn) after 30 ps, or while
* rst (active low) is low. adc_bridge adds up to a time step of jitter: the loop bench caps the step at 2 ps.
.subckt pfd ref fb rst up upb dn dnb vdd vss
aadc [ref fb rst] [refd fbd rstd] pfd_adc
apu one pfd_one
apd zero pfd_zero
aup one refd zero rsti upd upbd pfd_dff
adn one fbd zero rsti dnd dnbd pfd_dff
aand [upd dnd] bothd pfd_and
ainv rstd rstnd pfd_inv
aor [bothd rstnd] rsti pfd_or
adac [upd upbd dnd dnbd] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=1e-12)
.model pfd_zero d_pulldown(load=1e-12)
.model pfd_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=5e-12 fall_delay=5e-12)
.model pfd_and d_and(rise_delay=30e-12 fall_delay=10e-12 input_load=1e-12)
.model pfd_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-12)
.model pfd_or d_or(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10e-12 t_fall=10e-12)
.ends
