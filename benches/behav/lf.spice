* Behavioural copy of the loop filter (bench stand-in; the leaf is passive too): R1-C1 and C2 at vcp, R3-C3 on to vctrl.
.subckt lf vcp vctrl vss
R1 vcp n1 {830*rspread}
C1 n1 vss {120p*cspread}
C2 vcp vss {4p*cspread}
R3 vcp vctrl {1.1k*rspread}
C3 vctrl vss {0.8p*cspread}
.ends
