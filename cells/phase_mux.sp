* Quadrant select mux

.subckt phase_mux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 a b

* The odd phases are not used. Their ports are kept so that the ring
* connects by the same names, and their buffers carry no mux load.

* quadrant decode
Npq0 quad0b quad0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnq0 quad0b quad0 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npq1 quad1b quad1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnq1 quad1b quad1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Xdecode0 vdd vss quad1 quad0 sel0b sel0 phase_mux_decode
Xdecode1 vdd vss quad1 quad0b sel1b sel1 phase_mux_decode
Xdecode2 vdd vss quad1b quad0 sel2b sel2 phase_mux_decode
Xdecode3 vdd vss quad1b quad0b sel3b sel3 phase_mux_decode
Cquad0b quad0b vss {wire}
Cquad1b quad1b vss {wire}

* leading phase
* Every even phase drives one gate into a and one into b, so a and b see
* the same load and delay for every quadrant.
Xa0 vdd vss p0 am sel0 sel0b phase_mux_gate
Xa1 vdd vss p2 am sel1 sel1b phase_mux_gate
Xa2 vdd vss p4 am sel2 sel2b phase_mux_gate
Xa3 vdd vss p6 am sel3 sel3b phase_mux_gate

* lagging phase
Xb0 vdd vss p2 bm sel0 sel0b phase_mux_gate
Xb1 vdd vss p4 bm sel1 sel1b phase_mux_gate
Xb2 vdd vss p6 bm sel2 sel2b phase_mux_gate
Xb3 vdd vss p0 bm sel3 sel3b phase_mux_gate

* output buffers
* The mux gates alone took a and b only to 0.56 V at ss and 5.0 GHz into the
* first interpolator stage, which then stopped switching in some taps.
Xbufa vdd vss am a phase_mux_buffer
Xbufb vdd vss bm b phase_mux_buffer
Cam am vss {wire}
Cbm bm vss {wire}
Ca a vss {wire}
Cb b vss {wire}
.ends

.subckt phase_mux_decode vdd vss in1 in2 selb sel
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

.subckt phase_mux_gate vdd vss in out en enb
Nn in en out vss nmos_lvt nfin=1 $ 1 fin: light load on the ring buffers
Np in enb out vdd pmos_lvt nfin=1 $ 1 fin: light load on the ring buffers
.ends

.subckt phase_mux_buffer vdd vss in out
Np1 mid in vdd vdd pmos_lvt nfin=2 $ 2 fins: light load behind the mux gates
Nn1 mid in vss vss nmos_lvt nfin=2 $ 2 fins: light load behind the mux gates
Np2 out mid vdd vdd pmos_lvt nfin=6 $ 6 fins: drives the first interpolator stage
Nn2 out mid vss vss nmos_lvt nfin=6 $ 6 fins: drives the first interpolator stage
Cmid mid vss {wire}
.ends
