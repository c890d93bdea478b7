* wachi-sampler top level
.subckt pll vdd vss ref clk_out en fll_en fll_bypass preset vpreset
+ band0 band1 band2 band3 band4 band5
+ ratio0 ratio1 ratio2 ratio3 ratio4 quad0 quad1 pi0 pi1 pi2
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 div_rst chop
+ sign escape low high div vctrl
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6

* reference path and sampling clocks
xrefbuf vdd vss ref ref_clean refbuf
xdtc vdd vss ref_clean dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 ref_delayed dtc
xtiming vdd vss ref_delayed clk_s clk_h clk_c pulse sample_timing

* oscillator and phase selection
xring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring
xmux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 phase_a phase_b phase_mux
xpi vdd vss phase_a phase_b pi0 pi1 pi2 band0 band1 band2 band3 band4 band5 phase_out pi

* sub-sampling loop
xsspd vdd vss phase_out clk_s clk_h clk_c vhold vmid chop sign sspd
xpump vdd vss vhold vmid pulse ibias_pump vctrl gm_pump
xfilter vdd vss vctrl preset vpreset loop_filter
xbias vdd vss en ibias_pump ibias_fll vmid vlo vhi bias

* frequency-locked helper
xmmd vdd vss p0 div_rst ratio0 ratio1 ratio2 ratio3 ratio4 div mmd
xpfd vdd vss ref_clean div up dn pfd
xfll vdd vss up dn fll_en fll_bypass band0 band1 band2 band3 band4 band5 ibias_fll vctrl escape fll_pump
xmonitor vdd vss vctrl ref_clean vlo vhi low high vctrl_mon

* output
xout vdd vss p4 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 clk_out outbuf

* load balance
* The even phases drive the mux and the odd ones its dummy loads, and p0
* also drives the divider and p4 the output buffer, so each other phase
* carries the same 1-fin inverter.
Nbalance1n balance1 p1 vss vss nmos_lvt nfin=1
Nbalance1p balance1 p1 vdd vdd pmos_lvt nfin=1
Cbalance1 balance1 vss {wire}
Nbalance2n balance2 p2 vss vss nmos_lvt nfin=1
Nbalance2p balance2 p2 vdd vdd pmos_lvt nfin=1
Cbalance2 balance2 vss {wire}
Nbalance3n balance3 p3 vss vss nmos_lvt nfin=1
Nbalance3p balance3 p3 vdd vdd pmos_lvt nfin=1
Cbalance3 balance3 vss {wire}
Nbalance5n balance5 p5 vss vss nmos_lvt nfin=1
Nbalance5p balance5 p5 vdd vdd pmos_lvt nfin=1
Cbalance5 balance5 vss {wire}
Nbalance6n balance6 p6 vss vss nmos_lvt nfin=1
Nbalance6p balance6 p6 vdd vdd pmos_lvt nfin=1
Cbalance6 balance6 vss {wire}
Nbalance7n balance7 p7 vss vss nmos_lvt nfin=1
Nbalance7p balance7 p7 vdd vdd pmos_lvt nfin=1
Cbalance7 balance7 vss {wire}
.ends pll
