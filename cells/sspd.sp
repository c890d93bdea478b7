* Sub-sampling phase detector
.subckt sspd vdd vss vin clk_s clk_h clk_c vhold vmid sign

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
* Ch with the pump input and wiring is about 1.3 fF, so each cycle moves vhold 0.85 of
* the way to the sample (a pole near 75 MHz).
Nhinvn clk_hb clk_h vss vss nmos_lvt nfin=1
Nhinvp clk_hb clk_h vdd vdd pmos_lvt nfin=1
Nholdn vs clk_h vhold vss nmos_lvt nfin=1 $ 1 fin: settles 1.3 fF in well under 0.3 ns
Nholdp vs clk_hb vhold vdd pmos_lvt nfin=1 $ 1 fin: matches the nmos injection
Ch vhold vss {1.3f*cscale}

* sign comparator
* The comparator reads Cs after the hold gate has opened, so its kickback never reaches
* vhold while the pump runs. Cs then carries the same value as vhold.
Ntail t clk_c vss vss nmos_lvt nfin=2 $ 2 fins: decides within 50 ps at 1 mV
Ninp xp vs t vss nmos_lvt nfin=1 $ 1 fin: little kickback onto Cs
Ninn xn vmid t vss nmos_lvt nfin=1 $ matches Ninp
Nlatp op on xp vss nmos_lvt nfin=1
Nlatn on op xn vss nmos_lvt nfin=1
Nlatpp op on vdd vdd pmos_lvt nfin=1
Nlatnp on op vdd vdd pmos_lvt nfin=1
Npre1 op clk_c vdd vdd pmos_lvt nfin=1
Npre2 on clk_c vdd vdd pmos_lvt nfin=1
Npre3 xp clk_c vdd vdd pmos_lvt nfin=1 $ precharge inner nodes: no memory between decisions
Npre4 xn clk_c vdd vdd pmos_lvt nfin=1 $ precharge inner nodes: no memory between decisions

* output latch
Nq1a sign op q1 vss nmos_lvt nfin=1
Nq1b q1 signb vss vss nmos_lvt nfin=1
Nq1c sign op vdd vdd pmos_lvt nfin=1
Nq1d sign signb vdd vdd pmos_lvt nfin=1
Nq2a signb on q2 vss nmos_lvt nfin=1
Nq2b q2 sign vss vss nmos_lvt nfin=1
Nq2c signb on vdd vdd pmos_lvt nfin=1
Nq2d signb sign vdd vdd pmos_lvt nfin=1

* wire loads
Cw1 clk_sb vss {wire}
Cw2 vs vss {wire}
Cw3 clk_hb vss {wire}
Cw4 vhold vss {wire}
Cw5 t vss {wire}
Cw6 xp vss {wire}
Cw7 xn vss {wire}
Cw8 op vss {wire}
Cw9 on vss {wire}
Cw10 q1 vss {wire}
Cw11 q2 vss {wire}
Cw12 sign vss {wire}
Cw13 signb vss {wire}
.ends sspd
