* Weighted phase interpolator

.subckt pi_tap vdd vss a b out band0 band1 band2 band3 band4 band5 lead=1 gate=2 lagfins=2 load=0 bank=0

* inverter on the leading input
Npinv out a vdd vdd pmos_lvt nfin={lead} $ set per tap: the leading input's share
Nninv out a vss vss nmos_lvt nfin={lead} $ set per tap: the leading input's share

* stacked branch
* Every pull-up path needs a low and every pull-down path needs a high, so
* the lagging input only adds drive after a has switched and the two inputs
* never fight.
Npgate up a vdd vdd pmos_lvt nfin={gate} $ set per tap: the lagging input's share
Nplag out b up vdd pmos_lvt nfin={lagfins} $ set per tap: the lagging input's share
Nnlag out b down vss nmos_lvt nfin={lagfins} $ set per tap: the lagging input's share
Nngate down a vss vss nmos_lvt nfin={gate} $ set per tap: the lagging input's share

* integrating load
* The output edge must last longer than the input spacing, or tap 1 crosses
* before b has added its charge, and must end within half a period. The
* band bank is a scaled copy of the ring's own bank, so the load follows the
* ring's capacitance, and with it the period and the drive of the devices.
Cload out vss {load*cscale}
Xbank vdd vss out band0 band1 band2 band3 band4 band5 pi_bank bank={bank}
Cup up vss {wire}
Cdown down vss {wire}
Cout out vss {wire}
.ends

.subckt pi_bank vdd vss node band0 band1 band2 band3 band4 band5 bank=0

* ring bank weights
* The weights are those of the ring's bank over its bit 0, so that the
* load tracks the ring's capacitance at every band.
C0 node s0 {1.0*bank*cscale}
C1 node s1 {2.70*bank*cscale}
C2 node s2 {5.96*bank*cscale}
C3 node s3 {12.05*bank*cscale}
C4 node s4 {24.16*bank*cscale}
C5 node s5 {50.06*bank*cscale}

* switches to vdd, open when the band bit is high
N0 vdd band0 s0 vdd pmos_lvt nfin=1 $ 1 fin: smallest switch
N1 vdd band1 s1 vdd pmos_lvt nfin=1 $ 1 fin: smallest switch
N2 vdd band2 s2 vdd pmos_lvt nfin=2 $ 2 fins: fins follow the capacitor
N3 vdd band3 s3 vdd pmos_lvt nfin=4 $ 4 fins: fins follow the capacitor
N4 vdd band4 s4 vdd pmos_lvt nfin=8 $ 8 fins: fins follow the capacitor
N5 vdd band5 s5 vdd pmos_lvt nfin=16 $ 16 fins: fins follow the capacitor
Cs0 s0 vss {wire}
Cs1 s1 vss {wire}
Cs2 s2 vss {wire}
Cs3 s3 vss {wire}
Cs4 s4 vss {wire}
Cs5 s5 vss {wire}
.ends

.subckt pi_gate vdd vss in out en enb
Nn in en out vss nmos_lvt nfin=2 $ 2 fins: full swing at ss and 5 GHz, same path for every code
Np in enb out vdd pmos_lvt nfin=2 $ 2 fins: full swing at ss and 5 GHz, same path for every code
.ends

.subckt pi_decode vdd vss in1 in2 selb sel
Npa mid in1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Npb sel in2 mid vdd pmos_lvt nfin=1 $ 1 fin: static code
Nna sel in1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Nnb sel in2 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npi selb sel vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nni selb sel vss vss nmos_lvt nfin=1 $ 1 fin: static code
Cmid mid vss {wire}
Csel sel vss {wire}
Cselb selb vss {wire}
.ends

.subckt pi vdd vss a b code0 code1 band0 band1 band2 band3 band4 band5 out

* code decode
Npc0 code0b code0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnc0 code0b code0 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npc1 code1b code1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnc1 code1b code1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Xdecode0 vdd vss code1 code0 sel0b sel0 pi_decode
Xdecode1 vdd vss code1 code0b sel1b sel1 pi_decode
Xdecode2 vdd vss code1b code0 sel2b sel2 pi_decode
Xdecode3 vdd vss code1b code0b sel3b sel3 pi_decode
Ccode0b code0b vss {wire}
Ccode1b code1b vss {wire}

* taps a quarter of the octant apart
* Tap k has 4-k units on a alone and k units on a and b together, so every
* tap has the same drive once b has switched and lags tap 0 by k/4 of the
* spacing. A unit is a 1-fin inverter or a 2+2 fin stack. Tap 0 takes its
* fourth unit as a stack on a, so that every tap has a stack.
Xtap0 vdd vss a a tap0 band0 band1 band2 band3 band4 band5 pi_tap lead=3 gate=2 lagfins=2 load=1.9f bank=0.18f
Xtap1 vdd vss a b tap1 band0 band1 band2 band3 band4 band5 pi_tap lead=3 gate=2 lagfins=2 load=1.9f bank=0.18f
Xtap2 vdd vss a b tap2 band0 band1 band2 band3 band4 band5 pi_tap lead=2 gate=4 lagfins=4 load=1.9f bank=0.18f
Xtap3 vdd vss a b tap3 band0 band1 band2 band3 band4 band5 pi_tap lead=1 gate=6 lagfins=6 load=1.9f bank=0.18f

* b dummy load
* a drives 50 fins of gate and b 24, because tap 0 takes a on both inputs.
* The dummy is smaller than the difference because its own output is light
* and switches early, which adds Miller charge. With 13 fins b ran 1 ps late
* at tt and 5.0 GHz.
Npdummy dummy b vdd vdd pmos_lvt nfin=10 $ 10 fins: b carries the gate load that a does
Nndummy dummy b vss vss nmos_lvt nfin=10 $ 10 fins: b carries the gate load that a does
Cdummy dummy vss {wire}

* tap select
Xsel0 vdd vss tap0 x sel0 sel0b pi_gate
Xsel1 vdd vss tap1 x sel1 sel1b pi_gate
Xsel2 vdd vss tap2 x sel2 sel2b pi_gate
Xsel3 vdd vss tap3 x sel3 sel3b pi_gate
Cx x vss {wire}

* output buffer
Npbuf1 buf1 x vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the taps
Nnbuf1 buf1 x vss vss nmos_lvt nfin=2 $ 2 fins: light load on the taps
Npbuf2 buf2 buf1 vdd vdd pmos_lvt nfin=3 $ 3 fins: taper of about two
Nnbuf2 buf2 buf1 vss vss nmos_lvt nfin=3 $ 3 fins: taper of about two
Npbuf3 out buf2 vdd vdd pmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Nnbuf3 out buf2 vss vss nmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Cbuf1 buf1 vss {wire}
Cbuf2 buf2 vss {wire}
Cout out vss {wire}
.ends
