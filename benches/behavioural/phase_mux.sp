* Behavioural phase mux stand-in
.subckt phase_mux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 a b
.func on(x) {0.5+0.5*tanh((x-0.35)/0.02)}
Bq0 s0 vss V = (1-on(v(quad0)))*(1-on(v(quad1)))
Bq1 s1 vss V = on(v(quad0))*(1-on(v(quad1)))
Bq2 s2 vss V = (1-on(v(quad0)))*on(v(quad1))
Bq3 s3 vss V = on(v(quad0))*on(v(quad1))
Ba a vss V = v(s0)*v(p0) + v(s1)*v(p2) + v(s2)*v(p4) + v(s3)*v(p6)
Bb b vss V = v(s0)*v(p2) + v(s1)*v(p4) + v(s2)*v(p6) + v(s3)*v(p0)
.ends phase_mux
