* Behavioural output buffer stand-in
* The duty code is left open: the stand-in keeps the input's duty.
.subckt outbuf vdd vss in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 out
Bout out vss V = v(vdd)*(0.5+0.5*tanh(20*(v(in)/v(vdd)-0.5)))
.ends outbuf
