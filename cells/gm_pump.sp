* Transconductance pump
.subckt gm_pump vdd vss vhold vmid pulse ibias vctrl

* tail from the bias current
* Every mirror in the pump drops about 0.1 V on its source resistor, several times
* its own gm^-1, so the mirror ratios are set by ideal resistors and the threshold
* mismatch of the devices reaches the null only in part.
Rbias vdd bt {300k*rscale}
Nbias2 b1 ibias bt vdd pmos_lvt nfin=8 $ 8 fins, stacked: matches the tail
Nbias1 ibias ibias b1 vdd pmos_lvt nfin=8 $ 8 fins, stacked: matches the tail
Rtail vdd tr {300k*rscale}
Ntail2 t1 ibias tr vdd pmos_lvt nfin=8 $ 8 fins, stacked: 1:1 copy of the bias current
Ntail1 tail ibias t1 vdd pmos_lvt nfin=8 $ 8 fins, stacked: 1:1 copy of the bias current

* input pair
* Rleg sets gm. The pair runs in weak inversion, where gm per ampere is highest, so
* the standing current behind each volt of gm, which every mirror error scales, is least.
* 230k: about 2.7 uS. The sampled slope spreads 3.5 times from ss to ff, so the
* bandwidth is held above 4 MHz at ss and left high at ff.
Rlega tail sa {230k*rscale}
Rlegb tail sb {230k*rscale}
Ninpa na vhold sa vdd pmos_lvt nfin=16 $ 16 fins: 7 mV pair offset sigma, about 4 fF on vhold
Ninpb nb vmid sb vdd pmos_lvt nfin=16 $ matches Ninpa

* side loads
Rloada ra vss {270k*rscale}
Nloada2 ma na ra vss nmos_lvt nfin=16 $ 16 fins, stacked: matched to its copy
Nloada1 na na ma vss nmos_lvt nfin=16 $ 16 fins, stacked: matched to its copy
* Side b and both output paths use four stacked 4-fin devices. The area keeps the
* mirror offset down, and the narrow top device keeps the capacitance on xn and xp
* small, because that node swings from vmid to vctrl at every pulse and its charge
* moves the null with vctrl.
Rloadb rb vss {270k*rscale}
Nloadb4 mb3 nb rb vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to the sink
Nloadb3 mb2 nb mb3 vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to the sink
Nloadb2 mb1 nb mb2 vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to the sink
Nloadb1 nb nb mb1 vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to the sink

* source path from side a
Rfolda rf vss {270k*rscale}
Nfolda2 fa na rf vss nmos_lvt nfin=16 $ copy of side a
Nfolda1 pc na fa vss nmos_lvt nfin=16 $ copy of side a
Rpdiode vdd rp {270k*rscale}
Npdiode4 pd3 pc rp vdd pmos_lvt nfin=4 $ 4 fins, four stacked: matched to the source
Npdiode3 pd2 pc pd3 vdd pmos_lvt nfin=4 $ 4 fins, four stacked: matched to the source
Npdiode2 pd1 pc pd2 vdd pmos_lvt nfin=4 $ 4 fins, four stacked: matched to the source
Npdiode1 pc pc pd1 vdd pmos_lvt nfin=4 $ 4 fins, four stacked: matched to the source
Rsource vdd rq {270k*rscale}
Nsource4 ps3 pc rq vdd pmos_lvt nfin=4 $ copy of the diode, stacked for output resistance
Nsource3 ps2 pc ps3 vdd pmos_lvt nfin=4 $ copy of the diode, stacked for output resistance
Nsource2 ps1 pc ps2 vdd pmos_lvt nfin=4 $ copy of the diode, stacked for output resistance
Nsource1 xp pc ps1 vdd pmos_lvt nfin=4 $ copy of the diode, stacked for output resistance

* sink path from side b
Rsink rn vss {270k*rscale}
Nsink4 ns3 nb rn vss nmos_lvt nfin=4 $ copy of side b, stacked for output resistance
Nsink3 ns2 nb ns3 vss nmos_lvt nfin=4 $ copy of side b, stacked for output resistance
Nsink2 ns1 nb ns2 vss nmos_lvt nfin=4 $ copy of side b, stacked for output resistance
Nsink1 xn nb ns1 vss nmos_lvt nfin=4 $ copy of side b, stacked for output resistance

* output steering
* Between pulses both currents are parked on vmid, where they nearly cancel. The off
* switches then see a source inside the vctrl window, so their gate is 0.2 V or more
* beyond the source and their leakage stays in the tens of pA at 125 C.
Npulsen pulseb pulse vss vss nmos_lvt nfin=1
Npulsep pulseb pulse vdd vdd pmos_lvt nfin=1
Nouton xn pulse vctrl vss nmos_lvt nfin=1 $ 1 fin: passes 0.4 uA with little drop
Nparkn xn pulseb vmid vss nmos_lvt nfin=1 $ matches Nouton
Noutp xp pulseb vctrl vdd pmos_lvt nfin=1 $ 1 fin: passes 0.4 uA with little drop
Nparkp xp pulse vmid vdd pmos_lvt nfin=1 $ matches Noutp

* wire loads
Cw1 bt vss {wire}
Cw2 b1 vss {wire}
Cw3 tr vss {wire}
Cw4 t1 vss {wire}
Cw5 tail vss {wire}
Cw6 sa vss {wire}
Cw7 sb vss {wire}
Cw8 na vss {wire}
Cw9 nb vss {wire}
Cw10 ra vss {wire}
Cw11 rb vss {wire}
Cw12 ma vss {wire}
Cw13 mb1 vss {wire}
Cw14 mb2 vss {wire}
Cw15 mb3 vss {wire}
Cw16 rf vss {wire}
Cw17 fa vss {wire}
Cw18 pc vss {wire}
Cw19 rp vss {wire}
Cw20 pd1 vss {wire}
Cw21 pd2 vss {wire}
Cw22 pd3 vss {wire}
Cw23 rq vss {wire}
Cw24 ps1 vss {wire}
Cw25 ps2 vss {wire}
Cw26 ps3 vss {wire}
Cw27 xp vss {wire}
Cw28 rn vss {wire}
Cw29 ns1 vss {wire}
Cw30 ns2 vss {wire}
Cw31 ns3 vss {wire}
Cw32 xn vss {wire}
Cw33 pulseb vss {wire}
Cw34 vctrl vss {wire}
.ends gm_pump
