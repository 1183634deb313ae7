* Behavioural reference monitor (bench stand-in): ref_ok held high (the reference runs in the loop bench).
.subckt refmon ref ref_ok vdd vss
Bok ref_ok vss V={v(vdd)}
.ends
