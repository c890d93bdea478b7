* Bias start-up from a dead supply, pump transconductance and window references
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.include cells/bias.sp
.include cells/gm_pump.sp

* supply and enable ramp together from 0 V
Vsup vdd 0 dc {vdd} pwl(0 0 50n {vdd})
Ven en 0 dc {vdd} pwl(0 0 50n {vdd})

* bias with its loads
Xbias vdd 0 en ibp ibf vmid vlo vhi bias
Vmpump ibp_pump ibp 0
Vmfll ibf_load ibf 0
Nfll ibf_load ibf_load vdd vdd pmos_lvt nfin=14

* pump held on, output forced to mid-window
Vdv vhold vmid 0
Vpulse pulse 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xpump vdd 0 vhold vmid pulse ibp_pump vctrl gm_pump

.csparam supply={vdd}
.tran 0.1n 300n 0 0.2n uic
.control
run
meas tran ipump find i(Vmpump) at=300n
meas tran ifll find i(Vmfll) at=300n
meas tran vmid_v find v(vmid) at=300n
meas tran vlo_v find v(vlo) at=300n
meas tran vhi_v find v(vhi) at=300n
meas tran isupply find i(Vsup) at=300n
let threshold = 0.9 * ipump
meas tran t_ready when i(Vmpump)=$&threshold cross=1
let endtime = time[length(time)-1]
print endtime

* transconductance at three vctrl levels
let low = 0.2
let high = supply - 0.2
let step = (high - low) / 2
let last = high + step / 100
dc Vdv -0.5 0.5 0.005 Vctrl $&low $&last $&step
wrdata sspd_gm.dat i(Vctrl)
.endc
.end
