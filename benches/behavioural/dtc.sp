* Behavioural DTC stand-in
.subckt dtc vdd vss in code0 code1 code2 code3 code4 code5 out
Bout out vss V = v(in)
.ends dtc
