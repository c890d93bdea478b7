* Behavioural reference buffer stand-in
.subckt refbuf vdd vss in out
Bout out vss V = v(vdd)*(0.5+0.5*tanh(30*(v(in)/v(vdd)-0.5)))
.ends refbuf
