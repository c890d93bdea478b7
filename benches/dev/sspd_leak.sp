* Pump and loop filter leakage over the vctrl window, and preset settling
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 wire=0.15e-15 rscale=1 cscale=1 vt_sigma=0.02
.temp 25
.include cells/bias.sp
.include cells/gm_pump.sp
.include cells/loop_filter.sp

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* pumps off with the input driven hard either way
Xbias1 vdd 0 en ibias1 fll1 vmid vlo vhi bias
Xbias2 vdd 0 en ibias2 fll2 vmid2 vlo2 vhi2 bias
Nfll1 fll1 fll1 vdd vdd pmos_lvt nfin=14
Nfll2 fll2 fll2 vdd vdd pmos_lvt nfin=14
Vup holdup vmid 0.3
Vdown holddown vmid -0.3
Xpumpup vdd 0 holdup vmid low ibias1 ctrlup gm_pump
Xpumpdown vdd 0 holddown vmid low ibias2 ctrldown gm_pump
Vctrlup ctrlup 0 0.35
Vctrldown ctrldown 0 0.35

* filters off with the preset level at both window ends and mid-supply
Vpre1 pre1 0 0.2
Vpre2 pre2 0 {vdd/2}
Vpre3 pre3 0 {vdd-0.2}
Xfilter1 vdd 0 ctrl1 low pre1 loop_filter
Xfilter2 vdd 0 ctrl2 low pre2 loop_filter
Xfilter3 vdd 0 ctrl3 low pre3 loop_filter
Vctrl1 ctrl1 0 0.35
Vctrl2 ctrl2 0 0.35
Vctrl3 ctrl3 0 0.35

* preset from an empty filter
Vpreset preset 0 {vdd}
Xfilter4 vdd 0 ctrl4 preset pre2 loop_filter
.ic v(ctrl4)=0 v(xfilter4.zero)=0

.options method=trap
.csparam supply={vdd}
.control
let lo = 0.2
let hi = supply - 0.2
dc Vctrlup $&lo $&hi 0.01
wrdata sspd_leak_up.dat i(Vctrlup)
dc Vctrldown $&lo $&hi 0.01
wrdata sspd_leak_down.dat i(Vctrldown)
dc Vctrl1 $&lo $&hi 0.01
wrdata sspd_leak_f1.dat i(Vctrl1)
dc Vctrl2 $&lo $&hi 0.01
wrdata sspd_leak_f2.dat i(Vctrl2)
dc Vctrl3 $&lo $&hi 0.01
wrdata sspd_leak_f3.dat i(Vctrl3)
tran 0.5n 1000n uic
let endtime = time[length(time)-1]
print endtime
let settle = abs(v(xfilter4.zero) - v(pre2))
meas tran t_preset when settle=1m fall=1
.endc
.end
