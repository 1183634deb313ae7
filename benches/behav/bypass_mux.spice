* Behavioural bypass mux (bench stand-in): out follows ck_pll while sel is high, else ck_ref; ack follows sel.
.subckt bypass_mux ck_pll ck_ref sel rst_n out ack vdd vss
Bout out vss V={ (v(sel)>0.35) ? v(ck_pll) : v(ck_ref) }
Back ack vss V={ v(sel) }
.ends
