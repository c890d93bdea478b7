* Ring oscillator at the working channel, typical corner

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/ring.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25

* Supplies, ring on its own source for the current
Vring vring 0 {vdd}
Vload vdd 0 {vdd}

* Control through a loop-filter-like RC
Vctrl vsource 0 0.35
Rctrl vsource vctrl {10k*rscale}
Cctrl vctrl 0 {1p*cscale}

* Band 56 through 1 kOhm, which holds 4.797 GHz near mid window
Vband0 bsource0 0 0
Vband1 bsource1 0 0
Vband2 bsource2 0 0
Vband3 bsource3 0 {vdd}
Vband4 bsource4 0 {vdd}
Vband5 bsource5 0 {vdd}
Rband0 bsource0 band0 1k
Rband1 bsource1 band1 1k
Rband2 bsource2 band2 1k
Rband3 bsource3 band3 1k
Rband4 bsource4 band4 1k
Rband5 bsource5 band5 1k

Xring vring 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring

* Mux inputs, quadrant 0 selected
Nmuxn0 p0 vdd m0 0 nmos_lvt nfin=2
Nmuxp0 p0 0 m0 vdd pmos_lvt nfin=2
Nmuxn1 p1 0 m1 0 nmos_lvt nfin=2
Nmuxp1 p1 vdd m1 vdd pmos_lvt nfin=2
Nmuxn2 p2 vdd m2 0 nmos_lvt nfin=2
Nmuxp2 p2 0 m2 vdd pmos_lvt nfin=2
Nmuxn3 p3 0 m3 0 nmos_lvt nfin=2
Nmuxp3 p3 vdd m3 vdd pmos_lvt nfin=2
Nmuxn4 p4 0 m4 0 nmos_lvt nfin=2
Nmuxp4 p4 vdd m4 vdd pmos_lvt nfin=2
Nmuxn5 p5 0 m5 0 nmos_lvt nfin=2
Nmuxp5 p5 vdd m5 vdd pmos_lvt nfin=2
Nmuxn6 p6 0 m6 0 nmos_lvt nfin=2
Nmuxp6 p6 vdd m6 vdd pmos_lvt nfin=2
Nmuxn7 p7 0 m7 0 nmos_lvt nfin=2
Nmuxp7 p7 vdd m7 vdd pmos_lvt nfin=2
Cmux0 m0 0 1f
Cmux1 m1 0 {wire}
Cmux2 m2 0 1f
Cmux3 m3 0 {wire}
Cmux4 m4 0 {wire}
Cmux5 m5 0 {wire}
Cmux6 m6 0 {wire}
Cmux7 m7 0 {wire}

* Divider and output buffer inputs on p0
Ndivn div p0 0 0 nmos_lvt nfin=2
Ndivp div p0 vdd vdd pmos_lvt nfin=2
Cdiv div 0 1f
Noutn out p0 0 0 nmos_lvt nfin=2
Noutp out p0 vdd vdd pmos_lvt nfin=2
Cout out 0 1f

* Start with stage 0 in conflict
.ic v(xring.a0)=0 v(xring.a1)=0.7 v(xring.a2)=0 v(xring.a3)=0.7 v(xring.b0)=0.7 v(xring.b1)=0 v(xring.b2)=0.7 v(xring.b3)=0

.control
set wr_singlescale

* Measure just below the window centre
alter vctrl dc=0.33
tran 2p 5n
meas tran t1 when v(p0)=0.35 rise=12
meas tran t2 when v(p0)=0.35 rise=20
let f_below = 8/(t2-t1)
set below = "$&f_below"

* Measure just above it
alter vctrl dc=0.37
tran 2p 5n
meas tran t1 when v(p0)=0.35 rise=12
meas tran t2 when v(p0)=0.35 rise=20
let f_above = 8/(t2-t1)
set above = "$&f_above"

* Measure at the centre, with current and phases
alter vctrl dc=0.35
tran 2p 5n
meas tran t1 when v(p0)=0.35 rise=12
meas tran t2 when v(p0)=0.35 rise=20
meas tran iring avg i(vring) from=t1 to=t2
meas tran d0 when v(p0)=0.35 rise=16
meas tran d1 when v(p1)=0.35 rise=16
meas tran d2 when v(p2)=0.35 rise=16
meas tran d3 when v(p3)=0.35 rise=16
meas tran d4 when v(p4)=0.35 rise=16
meas tran d5 when v(p5)=0.35 rise=16
meas tran d6 when v(p6)=0.35 rise=16
meas tran d7 when v(p7)=0.35 rise=16
let f_centre = 8/(t2-t1)
let period = 1/f_centre

* Report
let f_ghz = f_centre/1e9
let kprime = ($above - $below)/0.04/f_centre
let current_ua = -iring*1e6
let power_uw = -iring*0.7*1e6
print f_ghz kprime current_ua power_uw
print (d1-d0)/period*8 (d2-d0)/period*8 (d3-d0)/period*8 (d4-d0)/period*8
print (d5-d0)/period*8 (d6-d0)/period*8 (d7-d0)/period*8
.endc
.end
