* Behavioural output buffer stand-in
.subckt outbuf vdd vss in out
Bout out vss V = v(vdd)*(0.5+0.5*tanh(20*(v(in)/v(vdd)-0.5)))
.ends outbuf
