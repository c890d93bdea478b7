* Transconductance pump
.subckt gm_pump vdd vss vhold vmid pulse ibias vctrl

* bias mirror and tails
Nbias ibias ibias vdd vdd pmos_lvt nfin=2 $ 2 fins: reference for the tails
Ntaila sa ibias vdd vdd pmos_lvt nfin=2 $ 1:1 copy of the bias current
Ntailb sb ibias vdd vdd pmos_lvt nfin=2 $ 1:1 copy of the bias current
* 860k: gm near 2.1 uS, which puts the crossover near 5.5 MHz with the measured ring gain of 0.73 /V
Rdeg sa sb {860k*rscale}

* input pair
Ninpa na vhold sa vdd pmos_lvt nfin=4 $ 4 fins: low vsg leaves headroom for the tail
Ninpb nb vmid sb vdd pmos_lvt nfin=4 $ matches Ninpa

* side loads
Nloada1 na na ma vss nmos_lvt nfin=2 $ stacked diode matches its mirror
Nloada2 ma na vss vss nmos_lvt nfin=2 $ stacked diode matches its mirror
Nloadb1 nb nb mb vss nmos_lvt nfin=2 $ stacked diode matches its mirror
Nloadb2 mb nb vss vss nmos_lvt nfin=2 $ stacked diode matches its mirror

* source path from side a
Nfolda1 pc na fa vss nmos_lvt nfin=2 $ copy of side a
Nfolda2 fa na vss vss nmos_lvt nfin=2 $ copy of side a
Npdiode1 pc pc pd vdd pmos_lvt nfin=2 $ stacked diode matches the source
Npdiode2 pd pc vdd vdd pmos_lvt nfin=2 $ stacked diode matches the source
Nsource1 xp pc ps vdd pmos_lvt nfin=2 $ stacked for output resistance
Nsource2 ps pc vdd vdd pmos_lvt nfin=2 $ stacked for output resistance

* sink path from side b
Nsink1 xn nb ns vss nmos_lvt nfin=2 $ stacked for output resistance
Nsink2 ns nb vss vss nmos_lvt nfin=2 $ stacked for output resistance

* output steering
* Between pulses both currents are parked on vmid, where they nearly cancel. The off
* switches then see a source inside the vctrl window, so their gate is 0.2 V or more
* beyond the source and their leakage stays in the tens of pA at 125 C.
Npulsen pulseb pulse vss vss nmos_lvt nfin=1
Npulsep pulseb pulse vdd vdd pmos_lvt nfin=1
Nouton xn pulse vctrl vss nmos_lvt nfin=1 $ 1 fin: passes 1.5 uA with little drop
Nparkn xn pulseb vmid vss nmos_lvt nfin=1 $ matches Nouton
Noutp xp pulseb vctrl vdd pmos_lvt nfin=1 $ 1 fin: passes 1.5 uA with little drop
Nparkp xp pulse vmid vdd pmos_lvt nfin=1 $ matches Noutp

* wire loads
Cw1 sa vss {wire}
Cw2 sb vss {wire}
Cw3 na vss {wire}
Cw4 nb vss {wire}
Cw5 ma vss {wire}
Cw6 mb vss {wire}
Cw7 pc vss {wire}
Cw8 fa vss {wire}
Cw9 pd vss {wire}
Cw10 xp vss {wire}
Cw11 ps vss {wire}
Cw12 xn vss {wire}
Cw13 ns vss {wire}
Cw14 pulseb vss {wire}
Cw15 vctrl vss {wire}
.ends gm_pump
