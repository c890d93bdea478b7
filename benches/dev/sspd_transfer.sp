* Sampler, timing and pump transfer against phase error
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.include cells/refbuf.sp
.include cells/sample_timing.sp
.include cells/sspd.sp
.include cells/gm_pump.sp
.include cells/bias.sp

* The oscillator runs at exactly 20 times the reference (4.8 GHz), so the phase error
* is the same in every reference cycle. delay sets the error.
.param tvco=208.333p tref={20*tvco} delay=0
Vsup vdd 0 {vdd}

* reference through its buffer and a stand-in for the DTC
Vref refsrc 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
Rref refsrc refin 1k
Xrefbuf vdd 0 refin refout refbuf
Ndtc1n dtcmid refout 0 0 nmos_lvt nfin=4
Ndtc1p dtcmid refout vdd vdd pmos_lvt nfin=4
Ndtc2n clk dtcmid 0 0 nmos_lvt nfin=4
Ndtc2p clk dtcmid vdd vdd pmos_lvt nfin=4
Npfdn pfdload refout 0 0 nmos_lvt nfin=2
Npfdp pfdload refout vdd vdd pmos_lvt nfin=2

* interpolator stand-in: 6-fin output buffer, 25 ps edges
Vosc oscsrc 0 pulse(0 {vdd} {1n+delay} 20p 20p {tvco/2-20p} {tvco})
Rosc oscsrc oscin 1k
Nosc1n oscmid oscin 0 0 nmos_lvt nfin=2
Nosc1p oscmid oscin vdd vdd pmos_lvt nfin=2
Nosc2n vin oscmid 0 0 nmos_lvt nfin=6
Nosc2p vin oscmid vdd vdd pmos_lvt nfin=6

* blocks under test
Ven en 0 {vdd}
Xbias vdd 0 en ibias_pump ibias_fll vmid vlo vhi bias
Nfll ibias_fll ibias_fll vdd vdd pmos_lvt nfin=14
Xtiming vdd 0 clk clk_s clk_h clk_c pulse sample_timing
Xsspd vdd 0 vin clk_s clk_h clk_c vhold vmid sign sspd
Xpump vdd 0 vhold vmid pulse ibias_pump vctrl gm_pump
Vctrl vctrl 0 {vdd/2}

* sign load: one logic gate
Nsignn signload sign 0 0 nmos_lvt nfin=1
Nsignp signload sign vdd vdd pmos_lvt nfin=1

.options method=trap
.tran 1p {1n+4*tref} 0 1p
.control
run
let endtime = time[length(time)-1]
print endtime
wrdata sspd_transfer.dat v(clk) v(vin) v(vhold) v(vmid) i(Vctrl) v(clk_s) v(clk_h) v(xsspd.clk_hb) v(clk_c) v(pulse) v(sign) v(xsspd.vs)
.endc
.end
