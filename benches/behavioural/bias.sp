* Behavioural bias stand-in
.subckt bias vdd vss en ibias_pump ibias_fll vmid vlo vhi
Bmid vmid vss V = v(vdd)/2
Blo vlo vss V = 0.2
Bhi vhi vss V = v(vdd)-0.2
Rpump ibias_pump vss 100k
Rfll ibias_fll vss 100k
.ends bias
