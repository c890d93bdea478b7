* Sampler pedestal against the input level
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.include cells/refbuf.sp
.include cells/sample_timing.sp
.include cells/sspd.sp
.include cells/gm_pump.sp
.include cells/bias.sp

* vin steps through five levels around vmid, three reference cycles each
.param tref=4n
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

* input level relative to vmid through a 1 kOhm source
Vlevel vinsrc vmid pwl(0 -0.15 12.5n -0.15 12.6n -0.05 24.5n -0.05 24.6n 0 36.5n 0
+ 36.6n 0.05 48.5n 0.05 48.6n 0.15 61n 0.15)
Rlevel vinsrc vin 1k

* blocks under test
Ven en 0 {vdd}
Xbias vdd 0 en ibias_pump ibias_fll vmid vlo vhi bias
Nfll ibias_fll ibias_fll vdd vdd pmos_lvt nfin=14
Xtiming vdd 0 clk clk_s clk_h clk_c pulse sample_timing
Xsspd vdd 0 vin clk_s clk_h clk_c vhold vmid sign sspd
Xpump vdd 0 vhold vmid pulse ibias_pump vctrl gm_pump
Vctrl vctrl 0 {vdd/2}

.options method=trap
.csparam supply={vdd}
.tran 1p 61n 0 1p
.control
run
let low10 = 0.1 * supply
let high90 = 0.9 * supply
let half = 0.5 * supply
meas tran ref_rise trig v(refout) val=$&low10 rise=3 targ v(refout) val=$&high90 rise=3
meas tran ref_fall trig v(refout) val=$&high90 fall=3 targ v(refout) val=$&low10 fall=3
meas tran ref_delay trig v(refin) val=$&half rise=3 targ v(refout) val=$&half rise=3
let endtime = time[length(time)-1]
print endtime
wrdata sspd_levels.dat v(clk) v(vinsrc) v(vmid) v(xsspd.vs) v(vhold) v(clk_h)
.endc
.end
