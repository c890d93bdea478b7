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

* chop state
* The pump chops its input pair itself. A toggle clocked by the end of each pulse
* swaps the pair's gates and drains, so the pair's offset changes sign every
* reference cycle and the loop integrates the mean. The state only has to
* alternate, so it needs no port.
Nckn ckb pulse vss vss nmos_lvt nfin=1 $ 1 fin: the toggle's own clock, so the output switches keep their edges
Nckp ckb pulse vdd vdd pmos_lvt nfin=1 $ 1 fin: the toggle's own clock, so the output switches keep their edges
Nckbn ck ckb vss vss nmos_lvt nfin=1
Nckbp ck ckb vdd vdd pmos_lvt nfin=1
* The master samples chop, four inverters after the slave, so a toggle cannot race
* round both latches while the clock and its complement overlap.
Nmin1n tm ck chop vss nmos_lvt nfin=1 $ 1 fin: master input, samples chop while the pulse is high
Nmin1p tm ckb chop vdd pmos_lvt nfin=1 $ 1 fin: master input, samples chop while the pulse is high
Nmiv1n tmb tm vss vss nmos_lvt nfin=1
Nmiv1p tmb tm vdd vdd pmos_lvt nfin=1
Nmiv2n tmf tmb vss vss nmos_lvt nfin=1
Nmiv2p tmf tmb vdd vdd pmos_lvt nfin=1
Nmfbn tm ckb tmf vss nmos_lvt nfin=1 $ 1 fin: master keeper
Nmfbp tm ck tmf vdd pmos_lvt nfin=1 $ 1 fin: master keeper
Nsin1n c ckb tmb vss nmos_lvt nfin=1 $ 1 fin: slave input, toggles c when the pulse falls
Nsin1p c ck tmb vdd pmos_lvt nfin=1 $ 1 fin: slave input, toggles c when the pulse falls
Nsiv1n cb c vss vss nmos_lvt nfin=1
Nsiv1p cb c vdd vdd pmos_lvt nfin=1
Nsiv2n cf cb vss vss nmos_lvt nfin=1
Nsiv2p cf cb vdd vdd pmos_lvt nfin=1
Nsfbn c ck cf vss nmos_lvt nfin=1 $ 1 fin: slave keeper
Nsfbp c ckb cf vdd pmos_lvt nfin=1 $ 1 fin: slave keeper
Nchbn chopb cf vss vss nmos_lvt nfin=1 $ 1 fin: drives 12 switch gates within 50 ps
Nchbp chopb cf vdd vdd pmos_lvt nfin=1 $ 1 fin: drives 12 switch gates within 50 ps
Nchn chop chopb vss vss nmos_lvt nfin=1 $ 1 fin: drives 12 switch gates within 50 ps
Nchp chop chopb vdd vdd pmos_lvt nfin=1 $ 1 fin: drives 12 switch gates within 50 ps

* input pair
* Rleg sets gm. The pair runs in weak inversion, where gm per ampere is highest, so
* the standing current behind each volt of gm, which every mirror error scales, is least.
Rlega tail sa {250k*rscale}
Rlegb tail sb {250k*rscale}
Ninpa da ga sa vdd pmos_lvt nfin=16 $ 16 fins: 7 mV pair offset sigma, about 4 fF on vhold
Ninpb db gb sb vdd pmos_lvt nfin=16 $ matches Ninpa

* input swap
Nga1n vhold chopb ga vss nmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Nga1p vhold chop ga vdd pmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Nga2n vmid chop ga vss nmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Nga2p vmid chopb ga vdd pmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Ngb1n vmid chopb gb vss nmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Ngb1p vmid chop gb vdd pmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Ngb2n vhold chop gb vss nmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate
Ngb2p vhold chopb gb vdd pmos_lvt nfin=1 $ 1 fin: gate switch, only charges a gate

* output swap of the pair
* The device whose gate is on vhold always feeds side a.
Nda1 da chopb na vss nmos_lvt nfin=2 $ 2 fins: passes 0.4 uA near 0.3 V
Nda2 da chop nb vss nmos_lvt nfin=2 $ 2 fins: passes 0.4 uA near 0.3 V
Ndb1 db chopb nb vss nmos_lvt nfin=2 $ 2 fins: passes 0.4 uA near 0.3 V
Ndb2 db chop na vss nmos_lvt nfin=2 $ 2 fins: passes 0.4 uA near 0.3 V

* side loads
* Both sides use four stacked 4-fin devices, so the pair's drains sit at one voltage
* in either chop state. With the wider side a of the first cut they stood 0.1 V apart
* at ss, and the pair's drain conductance gave a null of +10 mV that chopping keeps.
Rloada ra vss {270k*rscale}
Nloada4 ma3 na ra vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to its copy
Nloada3 ma2 na ma3 vss nmos_lvt nfin=4 $ matches Nloada4
Nloada2 ma1 na ma2 vss nmos_lvt nfin=4 $ matches Nloada4
Nloada1 na na ma1 vss nmos_lvt nfin=4 $ matches Nloada4
* The narrow top device keeps the capacitance on xn and xp small, because that node
* swings from vpark to vctrl at every pulse. Larger stacks would match better, but
* eight stacked devices left the source no headroom at the top of the vctrl window at
* ss, and 8-fin ones settled too slowly after a large step of vhold.
Rloadb rb vss {270k*rscale}
Nloadb4 mb3 nb rb vss nmos_lvt nfin=4 $ 4 fins, four stacked: matched to the sink
Nloadb3 mb2 nb mb3 vss nmos_lvt nfin=4 $ matches Nloadb4
Nloadb2 mb1 nb mb2 vss nmos_lvt nfin=4 $ matches Nloadb4
Nloadb1 nb nb mb1 vss nmos_lvt nfin=4 $ matches Nloadb4

* source path from side a
Rfolda rf vss {270k*rscale}
Nfolda4 fa3 na rf vss nmos_lvt nfin=4 $ copy of side a
Nfolda3 fa2 na fa3 vss nmos_lvt nfin=4 $ matches Nfolda4
Nfolda2 fa1 na fa2 vss nmos_lvt nfin=4 $ matches Nfolda4
Nfolda1 pc na fa1 vss nmos_lvt nfin=4 $ matches Nfolda4
Rpdiode vdd rp {270k*rscale}
Npdiode4 pd3 pc rp vdd pmos_lvt nfin=4 $ 4 fins, four stacked: matched to the source
Npdiode3 pd2 pc pd3 vdd pmos_lvt nfin=4 $ matches Npdiode4
Npdiode2 pd1 pc pd2 vdd pmos_lvt nfin=4 $ matches Npdiode4
Npdiode1 pc pc pd1 vdd pmos_lvt nfin=4 $ matches Npdiode4
Rsource vdd rq {270k*rscale}
Nsource4 ps3 pc rq vdd pmos_lvt nfin=4 $ copy of the diode, stacked for output resistance and matching
Nsource3 ps2 pc ps3 vdd pmos_lvt nfin=4 $ matches Nsource4
Nsource2 ps1 pc ps2 vdd pmos_lvt nfin=4 $ matches Nsource4
Nsource1 xp pc ps1 vdd pmos_lvt nfin=4 $ matches Nsource4

* sink path from side b
Rsink rn vss {270k*rscale}
Nsink4 ns3 nb rn vss nmos_lvt nfin=4 $ copy of side b, stacked for output resistance and matching
Nsink3 ns2 nb ns3 vss nmos_lvt nfin=4 $ matches Nsink4
Nsink2 ns1 nb ns2 vss nmos_lvt nfin=4 $ matches Nsink4
Nsink1 xn nb ns1 vss nmos_lvt nfin=4 $ matches Nsink4

* park level
* The output nodes are parked at the middle of the vctrl window rather than on vmid.
* Each pulse moves them to vctrl and draws their charge from it, so the null moves
* with vctrl - vpark, and vmid lies up to 19 mV off the middle (ff). The divider
* settles within 0.5 ns, because a deck started from rest must not see it drift.
Rparkt vdd vpark {50k*rscale}
Rparkb vpark vss {50k*rscale}
Cpark vpark vss {20f*cscale}

* output steering
* Between pulses both currents are parked on vpark, where they nearly cancel. The off
* switches then see a source inside the vctrl window, so their gate is 0.2 V or more
* beyond the source and their leakage stays in the tens of pA at 125 C.
Npulsen pulseb pulse vss vss nmos_lvt nfin=1
Npulsep pulseb pulse vdd vdd pmos_lvt nfin=1
Nouton xn pulse vctrl vss nmos_lvt nfin=1 $ 1 fin: passes 0.4 uA with little drop
Nparkn xn pulseb vpark vss nmos_lvt nfin=1 $ matches Nouton
Noutp xp pulseb vctrl vdd pmos_lvt nfin=1 $ 1 fin: passes 0.4 uA with little drop
Nparkp xp pulse vpark vdd pmos_lvt nfin=1 $ matches Noutp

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
Cw13 mb1 vss {wire}
Cw14 mb2 vss {wire}
Cw15 mb3 vss {wire}
Cw16 rf vss {wire}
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
Cw35 tm vss {wire}
Cw36 tmb vss {wire}
Cw37 tmf vss {wire}
Cw38 c vss {wire}
Cw39 cb vss {wire}
Cw40 cf vss {wire}
Cw41 chopb vss {wire}
Cw42 chop vss {wire}
Cw43 ga vss {wire}
Cw44 gb vss {wire}
Cw45 da vss {wire}
Cw46 db vss {wire}
Cw47 ck vss {wire}
Cw48 ckb vss {wire}
Cw65 ma1 vss {wire}
Cw66 ma2 vss {wire}
Cw67 ma3 vss {wire}
Cw72 fa1 vss {wire}
Cw73 fa2 vss {wire}
Cw74 fa3 vss {wire}
Cw79 vpark vss {wire}
.ends gm_pump
