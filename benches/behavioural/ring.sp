* Behavioural ring stand-in
.subckt ring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7

* band code and frequency
Bcode code vss V = (v(band0)>0.35) + 2*(v(band1)>0.35) + 4*(v(band2)>0.35) + 8*(v(band3)>0.35) + 16*(v(band4)>0.35) + 32*(v(band5)>0.35)
Bfreq vss phase I = min(time/1p, 1)*2.8e9*(1+0.012*v(code))*(1+0.3*(v(vctrl)-0.35))
Cphase phase vss 1
Rphase phase vss 1e12

* phases
Bp0 p0 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-0/8))))
Bp1 p1 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-1/8))))
Bp2 p2 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-2/8))))
Bp3 p3 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-3/8))))
Bp4 p4 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-4/8))))
Bp5 p5 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-5/8))))
Bp6 p6 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-6/8))))
Bp7 p7 vss V = v(vdd)*(0.5+0.5*tanh(1.5*sin(2*pi*(v(phase)-7/8))))

* start-up nodes of the transistor ring, unused here
Ra0 a0 vss 1k
Ra1 a1 vss 1k
Ra2 a2 vss 1k
Ra3 a3 vss 1k
Rb0 b0 vss 1k
Rb1 b1 vss 1k
Rb2 b2 vss 1k
Rb3 b3 vss 1k
.ends ring
