* Sub-sampling phase detector
.subckt sspd vdd vss vin clk_s clk_h clk_c vhold vmid chop sign
* vmid is not used inside, because the comparator reads vhold. It stays a port so that
* the top level keeps its wiring.

* sampling gate
* Cs is 7 fF rather than 20 fF because the gate has little overdrive at mid-supply, and a
* 10 fF sample behind a 4+4 fin gate already halved the sampled slope. The kT/C noise of
* 7 fF (0.77 mV rms) is still under 0.1 ps.
Nsinvn clk_sb clk_s vss vss nmos_lvt nfin=3 $ 3 fins: pmos opens within 10 ps of the nmos
Nsinvp clk_sb clk_s vdd vdd pmos_lvt nfin=3 $ 3 fins: pmos opens within 10 ps of the nmos
Nsampn vin clk_s vs vss nmos_lvt nfin=6 $ 6 fins: 1.3 kOhm at mid-supply with its pmos
Nsampp vin clk_sb vs vdd pmos_lvt nfin=6 $ 6 fins: cancels most of the nmos injection
Cs vs vss {7f*cscale}

* hold gate
* Ch makes vhold about as large as Cs, so that the comparator's start kicks both of its
* inputs by about the same voltage. With the pump's 16-fin input pair each hold moves
* vhold about 0.65 of the way to the sample (a pole near 40 MHz).
Nhinvn clk_hb clk_h vss vss nmos_lvt nfin=1
Nhinvp clk_hb clk_h vdd vdd pmos_lvt nfin=1
Nholdn vs clk_h vhold vss nmos_lvt nfin=1 $ 1 fin: settles Cs onto vhold within 0.1 ns
Nholdp vs clk_hb vhold vdd pmos_lvt nfin=1 $ 1 fin: matches the nmos injection
Ch vhold vss {2.5f*cscale}

* chop swap
* sign is high when the new sample on Cs is above vhold, in either chop state. With
* chop high the comparator's inputs and its output are both swapped, so its own offset
* changes sign while sign keeps its meaning. chop must only change between decisions.
Ncinvn chopb chop vss vss nmos_lvt nfin=1
Ncinvp chopb chop vdd vdd pmos_lvt nfin=1
Nsw1n vs chopb gp vss nmos_lvt nfin=1 $ 1 fin: static during a decision
Nsw1p vs chop gp vdd pmos_lvt nfin=1 $ 1 fin: static during a decision
Nsw2n vhold chop gp vss nmos_lvt nfin=1 $ matches Nsw1n
Nsw2p vhold chopb gp vdd pmos_lvt nfin=1 $ matches Nsw1p
Nsw3n vhold chopb gn vss nmos_lvt nfin=1 $ matches Nsw1n
Nsw3p vhold chop gn vdd pmos_lvt nfin=1 $ matches Nsw1p
Nsw4n vs chop gn vss nmos_lvt nfin=1 $ matches Nsw1n
Nsw4p vs chopb gn vdd pmos_lvt nfin=1 $ matches Nsw1p

* sign comparator
* The comparator decides between the sampling edge and the hold, so it compares the
* new sample with the held value of the earlier cycles, the loop's own null. It stays
* latched until tracking starts, so its reset kick reaches vhold after the pump pulse
* and the next start takes most of it back.
Ntail t clk_c vss vss nmos_lvt nfin=4 $ 4 fins: latched before the hold at low input common mode
Ninp xp gp t vss nmos_lvt nfin=1 $ 1 fin: little kickback onto Cs
Ninn xn gn t vss nmos_lvt nfin=1 $ matches Ninp
Nlatp op on xp vss nmos_lvt nfin=1
Nlatn on op xn vss nmos_lvt nfin=1
Nlatpp op on vdd vdd pmos_lvt nfin=1
Nlatnp on op vdd vdd pmos_lvt nfin=1
Npre1 op clk_c vdd vdd pmos_lvt nfin=1
Npre2 on clk_c vdd vdd pmos_lvt nfin=1
Npre3 xp clk_c vdd vdd pmos_lvt nfin=1 $ precharge inner nodes: no memory between decisions
Npre4 xn clk_c vdd vdd pmos_lvt nfin=1 $ precharge inner nodes: no memory between decisions

* output latch
* Inverters stand between the comparator and the latch, so the latch's state never
* loads op and on unequally. Without them the comparator leaned towards its last
* decision by up to 20 mV.
Nopn opb op vss vss nmos_lvt nfin=1
Nopp opb op vdd vdd pmos_lvt nfin=1
Nonn onb on vss vss nmos_lvt nfin=1
Nonp onb on vdd vdd pmos_lvt nfin=1
Nq1a q onb vss vss nmos_lvt nfin=1
Nq1b q qb vss vss nmos_lvt nfin=1
Nq1c q1 onb vdd vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down
Nq1d q qb q1 vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down
Nq2a qb opb vss vss nmos_lvt nfin=1
Nq2b qb q vss vss nmos_lvt nfin=1
Nq2c q2 opb vdd vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down
Nq2d qb q q2 vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down

* output polarity
Nmx1n qb chopb m vss nmos_lvt nfin=1
Nmx1p qb chop m vdd pmos_lvt nfin=1
Nmx2n q chop m vss nmos_lvt nfin=1
Nmx2p q chopb m vdd pmos_lvt nfin=1
Nsgn sign m vss vss nmos_lvt nfin=1 $ 1 fin: drives one logic input
Nsgp sign m vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one logic input

* wire loads
Cw1 clk_sb vss {wire}
Cw2 vs vss {wire}
Cw3 clk_hb vss {wire}
Cw4 vhold vss {wire}
Cw5 chopb vss {wire}
Cw6 gp vss {wire}
Cw7 gn vss {wire}
Cw8 t vss {wire}
Cw9 xp vss {wire}
Cw10 xn vss {wire}
Cw11 op vss {wire}
Cw12 on vss {wire}
Cw13 opb vss {wire}
Cw14 onb vss {wire}
Cw15 q1 vss {wire}
Cw16 q2 vss {wire}
Cw17 q vss {wire}
Cw18 qb vss {wire}
Cw19 m vss {wire}
Cw20 sign vss {wire}
.ends sspd
