* Behavioural interpolator stand-in
.subckt pi vdd vss a b code0 code1 code2 load0 load1 out
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}

* recover the quadrature pair, then rotate by code eighths of a quadrant
Bc c vss V = on(v(code0)) + 2*on(v(code1)) + 4*on(v(code2))
Bxa xa vss V = atanh(min(max(2*v(a)/v(vdd)-1, -0.999), 0.999))/1.5
Bxb xb vss V = atanh(min(max(2*v(b)/v(vdd)-1, -0.999), 0.999))/1.5
Bout out vss V = v(vdd)*(0.5+0.5*tanh(4*(v(xa)*cos(v(c)*pi/16) + v(xb)*sin(v(c)*pi/16))))
.ends pi
