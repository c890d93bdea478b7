* Sampler clock phases
.subckt sample_timing_inv vdd vss a y
Nn y a vss vss nmos_lvt nfin=1 $ 1 fin: drives one gate or RC
Np y a vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one gate or RC
Cw y vss {wire}
.ends sample_timing_inv

.subckt sample_timing_nor vdd vss a b y
Nna y a vss vss nmos_lvt nfin=1 $ 1 fin: pull-down of a NOR
Nnb y b vss vss nmos_lvt nfin=1 $ 1 fin: pull-down of a NOR
Npa m a vdd vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down
Npb y b m vdd pmos_lvt nfin=2 $ 2 fins: stacked pull-up as strong as one pull-down
Cw1 m vss {wire}
Cw2 y vss {wire}
.ends sample_timing_nor

.subckt sample_timing vdd vss clk clk_s clk_h clk_c pulse

* sampling edge
* One inverter only, so the sampling instant carries the least added delay and jitter.
Nsn clk_s clk vss vss nmos_lvt nfin=4 $ 4 fins: fast fall, the sampling edge
Nsp clk_s clk vdd vdd pmos_lvt nfin=2 $ 2 fins: the rising edge only starts tracking
Cws clk_s vss {wire}

* comparator start, about 0.05 ns
X0 vdd vss clk_s d0 sample_timing_inv
X0b vdd vss d0 d0b sample_timing_inv

* delay to 0.1 ns
R1 clk_s a1 {10k*rscale}
C1 a1 vss {8f*cscale}
X1 vdd vss a1 d1 sample_timing_inv
X1b vdd vss d1 d1b sample_timing_inv

* delay to 0.4 ns
R2 d1b a2 {20k*rscale}
C2 a2 vss {13f*cscale}
X2 vdd vss a2 d2 sample_timing_inv
X2b vdd vss d2 d2b sample_timing_inv

* guard delay after the hold opens
R3 d2b a3 {2k*rscale}
C3 a3 vss {4f*cscale}
X3 vdd vss a3 d3 sample_timing_inv
X3b vdd vss d3 d3b sample_timing_inv

* pump pulse, about 0.5 ns at tt
* Three loaded inverters rather than an RC, so the pulse follows the drive of the
* devices as the sampled slope does (about 0.93 ns at ss, 0.3 ns at ff), and the
* loop gain spreads less over corners. Two bare inverters restore the edge, because
* a slow end of the pulse turns the pump's source and sink off at different times.
X4 vdd vss d3b e1 sample_timing_inv
C4 e1 vss {12f*cscale}
X5 vdd vss e1 e2 sample_timing_inv
C5 e2 vss {12f*cscale}
X6 vdd vss e2 e3 sample_timing_inv
C6 e3 vss {12f*cscale}
X7 vdd vss e3 e4 sample_timing_inv
X8 vdd vss e4 d4 sample_timing_inv

* output phases
* The comparator starts before the hold, so it compares the new sample with vhold
* before the hold gate moves the sample onto it. It stays latched until tracking
* starts, so its reset kick lands after the pump pulse.
Xcomp vdd vss d0b clk_s clk_c sample_timing_nor
Xhold vdd vss d1b d2 clk_h sample_timing_nor
Xpulse vdd vss d3b d4 pulse sample_timing_nor

Cw1 a1 vss {wire}
Cw2 a2 vss {wire}
Cw3 a3 vss {wire}
.ends sample_timing
