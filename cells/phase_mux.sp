* Quadrant select mux

.subckt phase_mux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 quad0 quad1 a b

* quadrant code complements
Npq0 quad0b quad0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnq0 quad0b quad0 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npq1 quad1b quad1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnq1 quad1b quad1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Cquad0b quad0b vss {wire}
Cquad1b quad1b vss {wire}

* quadrant decode
* Select q passes the quad1 literal that is high for q while quad0 matches,
* and is pulled low otherwise, so the decode has no stack node.
Xdecode0 vdd vss quad1b quad0b quad0 sel0 sel0b phase_mux_decode
Xdecode1 vdd vss quad1b quad0 quad0b sel1 sel1b phase_mux_decode
Xdecode2 vdd vss quad1 quad0b quad0 sel2 sel2b phase_mux_decode
Xdecode3 vdd vss quad1 quad0 quad0b sel3 sel3b phase_mux_decode

* leading phase p(2q)
Xa0 vdd vss p0 am sel0 sel0b phase_mux_gate
Xa1 vdd vss p2 am sel1 sel1b phase_mux_gate
Xa2 vdd vss p4 am sel2 sel2b phase_mux_gate
Xa3 vdd vss p6 am sel3 sel3b phase_mux_gate

* lagging phase p(2q+2)
Xb0 vdd vss p2 bm sel0 sel0b phase_mux_gate
Xb1 vdd vss p4 bm sel1 sel1b phase_mux_gate
Xb2 vdd vss p6 bm sel2 sel2b phase_mux_gate
Xb3 vdd vss p0 bm sel3 sel3b phase_mux_gate

* odd phase dummies
* An odd phase carries the input devices of two deselected gates, whose
* drains sit at the rails as the held inner nodes of a deselected gate do.
Npodd1 vdd p1 vdd vdd pmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Nnodd1 vss p1 vss vss nmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Npodd3 vdd p3 vdd vdd pmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Nnodd3 vss p3 vss vss nmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Npodd5 vdd p5 vdd vdd pmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Nnodd5 vss p5 vss vss nmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Npodd7 vdd p7 vdd vdd pmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs
Nnodd7 vss p7 vss vss nmos_lvt nfin=32 $ 32 fins: two 16-fin gate inputs

* output buffers
* The gate inverts, so two more inverters keep the mux inverting once
* and the whole path from ring phase to output non-inverting.
Xbufa vdd vss am a phase_mux_buffer
Xbufb vdd vss bm b phase_mux_buffer
Cam am vss {wire}
Cbm bm vss {wire}
Ca a vss {wire}
Cb b vss {wire}
.ends

.subckt phase_mux_decode vdd vss literal match matchb sel selb
Nnpass literal match sel vss nmos_lvt nfin=1 $ 1 fin: static code
Nppass literal matchb sel vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnclear sel matchb vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npinv selb sel vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nninv selb sel vss vss nmos_lvt nfin=1 $ 1 fin: static code
Csel sel vss {wire}
Cselb selb vss {wire}
.ends

.subckt phase_mux_gate vdd vss in out en enb
Npin up in vdd vdd pmos_lvt nfin=16 $ 16 fins: 5 mV sigma on a ring edge near 1e10 V/s
Npen out enb up vdd pmos_lvt nfin=16 $ 16 fins: as the input device
Nnen out en down vss nmos_lvt nfin=16 $ 16 fins: as the input device
Nnin down in vss vss nmos_lvt nfin=16 $ 16 fins: 5 mV sigma on a ring edge near 1e10 V/s

* inner node hold
* A deselected gate holds up at vdd and down at vss, so its inner nodes
* have a DC path and the input devices see the same drain level in every
* deselected gate.
Nphold up en vdd vdd pmos_lvt nfin=1 $ 1 fin: on only while deselected
Nnhold down enb vss vss nmos_lvt nfin=1 $ 1 fin: on only while deselected
Cup up vss {wire}
Cdown down vss {wire}
.ends

.subckt phase_mux_buffer vdd vss in out
Np1 mid in vdd vdd pmos_lvt nfin=16 $ 16 fins: 5 mV sigma behind the gates
Nn1 mid in vss vss nmos_lvt nfin=16 $ 16 fins: 5 mV sigma behind the gates
Np2 out mid vdd vdd pmos_lvt nfin=64 $ 64 fins: sharp edge into the first interpolator stage
Nn2 out mid vss vss nmos_lvt nfin=64 $ 64 fins: sharp edge into the first interpolator stage
Cmid mid vss {wire}
.ends
