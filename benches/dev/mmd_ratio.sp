* MMD output period at ratios 10, 16, 19 and 20
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/mmd.sp
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.param tclk=208.333p
.param trst=1.01n

* Supply ramp from zero, because at -40 C the operating point of the
* dynamic nodes does not converge
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* clock through a 2-fin inverter pair, as from the ring buffer
Vclk clks 0 pulse(0 {vdd} 200p 18p 18p {tclk/2-18p} {tclk})
Np1 clkb clks vdd vdd pmos_lvt nfin=2
Nn1 clkb clks vss vss nmos_lvt nfin=2
Np2 clk clkb vdd vdd pmos_lvt nfin=2
Nn2 clk clkb vss vss nmos_lvt nfin=2

* reset and ratio bits through 1 kOhm
Vrst rsts 0 pwl(0 0 100p {vdd} {trst} {vdd} {trst+20p} 0)
Rrst rsts rst 1k
Vhi his 0 pwl(0 0 100p {vdd})
Rhi his hi 1k
Vlo los 0 0
Rlo los lo 1k

* dividers, each loaded by an inverter like the PFD flip-flop's clock pin
X10 vdd vss clk rst lo hi lo hi lo out10 mmd
X16 vdd vss clk rst lo lo lo lo hi out16 mmd
X19 vdd vss clk rst hi hi lo lo hi out19 mmd
X20 vdd vss clk rst lo lo hi lo hi out20 mmd
Npl10 q10 out10 vdd vdd pmos_lvt nfin=2
Nnl10 q10 out10 vss vss nmos_lvt nfin=2
Npl16 q16 out16 vdd vdd pmos_lvt nfin=2
Nnl16 q16 out16 vss vss nmos_lvt nfin=2
Npl19 q19 out19 vdd vdd pmos_lvt nfin=2
Nnl19 q19 out19 vss vss nmos_lvt nfin=2
Npl20 q20 out20 vdd vdd pmos_lvt nfin=2
Nnl20 q20 out20 vss vss nmos_lvt nfin=2

.tran 1p {trst+60*tclk}
.options method=trap

* first out edge against the clock edges after reset
.meas tran tclk0 when v(clk)='vdd/2' rise=1 td={trst}
.meas tran first10 when v(out10)='vdd/2' rise=1
.meas tran first20 when v(out20)='vdd/2' rise=1
.meas tran edges10 param='(first10-tclk0)/tclk+1'
.meas tran edges20 param='(first20-tclk0)/tclk+1'

* periods in clock cycles, averaged over two or three output cycles
.meas tran p10 trig v(out10) val='vdd/2' rise=1 targ v(out10) val='vdd/2' rise=4
.meas tran p16 trig v(out16) val='vdd/2' rise=1 targ v(out16) val='vdd/2' rise=3
.meas tran p19 trig v(out19) val='vdd/2' rise=1 targ v(out19) val='vdd/2' rise=3
.meas tran p20 trig v(out20) val='vdd/2' rise=1 targ v(out20) val='vdd/2' rise=3
.meas tran n10 param='p10/tclk/3'
.meas tran n16 param='p16/tclk/2'
.meas tran n19 param='p19/tclk/2'
.meas tran n20 param='p20/tclk/2'
.meas tran high20 trig v(out20) val='vdd/2' rise=1 targ v(out20) val='vdd/2' fall=1
.meas tran reached find v(vdd) at={trst+60*tclk-2p}
.end
