* Behavioural frequency counter (bench stand-in): outputs held low.
.subckt fcount ck gate clr q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
R8 q8 vss 1k
R7 q7 vss 1k
R6 q6 vss 1k
R5 q5 vss 1k
R4 q4 vss 1k
R3 q3 vss 1k
R2 q2 vss 1k
R1 q1 vss 1k
R0 q0 vss 1k
.ends
