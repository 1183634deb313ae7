* Behavioural output buffer (bench stand-in).
.subckt outbuf in out vdd vss
Bout out vss V={ v(in) }
.ends
