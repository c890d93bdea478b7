* Octant select mux

.subckt phase_mux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 octant0 octant1 octant2 a b

* octant code complements
Npo0 octant0b octant0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nno0 octant0b octant0 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npo1 octant1b octant1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nno1 octant1b octant1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npo2 octant2b octant2 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nno2 octant2b octant2 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Coctant0b octant0b vss {wire}
Coctant1b octant1b vss {wire}
Coctant2b octant2b vss {wire}

* octant decode
* Select k is high when the code equals k, so each NOR takes the literals
* that are low for k.
Xdecode0 vdd vss octant2 octant1 octant0 sel0b sel0 phase_mux_decode
Xdecode1 vdd vss octant2 octant1 octant0b sel1b sel1 phase_mux_decode
Xdecode2 vdd vss octant2 octant1b octant0 sel2b sel2 phase_mux_decode
Xdecode3 vdd vss octant2 octant1b octant0b sel3b sel3 phase_mux_decode
Xdecode4 vdd vss octant2b octant1 octant0 sel4b sel4 phase_mux_decode
Xdecode5 vdd vss octant2b octant1 octant0b sel5b sel5 phase_mux_decode
Xdecode6 vdd vss octant2b octant1b octant0 sel6b sel6 phase_mux_decode
Xdecode7 vdd vss octant2b octant1b octant0b sel7b sel7 phase_mux_decode

* leading phase
* Every phase drives the input of one gate into a and one into b, and the
* gates are clocked inverters whose input devices sit at the rails, so a
* phase carries the same load whichever octant is selected.
Xa0 vdd vss p0 am sel0 sel0b phase_mux_gate
Xa1 vdd vss p1 am sel1 sel1b phase_mux_gate
Xa2 vdd vss p2 am sel2 sel2b phase_mux_gate
Xa3 vdd vss p3 am sel3 sel3b phase_mux_gate
Xa4 vdd vss p4 am sel4 sel4b phase_mux_gate
Xa5 vdd vss p5 am sel5 sel5b phase_mux_gate
Xa6 vdd vss p6 am sel6 sel6b phase_mux_gate
Xa7 vdd vss p7 am sel7 sel7b phase_mux_gate

* lagging phase, one eighth of a period later
Xb0 vdd vss p1 bm sel0 sel0b phase_mux_gate
Xb1 vdd vss p2 bm sel1 sel1b phase_mux_gate
Xb2 vdd vss p3 bm sel2 sel2b phase_mux_gate
Xb3 vdd vss p4 bm sel3 sel3b phase_mux_gate
Xb4 vdd vss p5 bm sel4 sel4b phase_mux_gate
Xb5 vdd vss p6 bm sel5 sel5b phase_mux_gate
Xb6 vdd vss p7 bm sel6 sel6b phase_mux_gate
Xb7 vdd vss p0 bm sel7 sel7b phase_mux_gate

* output buffers
* The gates invert, so one inverter restores the ring's polarity.
Xbufa vdd vss am a phase_mux_buffer
Xbufb vdd vss bm b phase_mux_buffer
Cam am vss {wire}
Cbm bm vss {wire}
Ca a vss {wire}
Cb b vss {wire}
.ends

.subckt phase_mux_decode vdd vss in1 in2 in3 selb sel
Npa mid1 in1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Npb mid2 in2 mid1 vdd pmos_lvt nfin=1 $ 1 fin: static code
Npc sel in3 mid2 vdd pmos_lvt nfin=1 $ 1 fin: static code
Nna sel in1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Nnb sel in2 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Nnc sel in3 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npi selb sel vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nni selb sel vss vss nmos_lvt nfin=1 $ 1 fin: static code
Cmid1 mid1 vss {wire}
Cmid2 mid2 vss {wire}
Csel sel vss {wire}
Cselb selb vss {wire}
.ends

.subckt phase_mux_gate vdd vss in out en enb
Npin up in vdd vdd pmos_lvt nfin=2 $ 2 fins: mismatch of the octant edges, on a light load for the ring buffers
Npen out enb up vdd pmos_lvt nfin=2 $ 2 fins: mismatch of the octant edges, on a light load for the ring buffers
Nnen out en down vss nmos_lvt nfin=2 $ 2 fins: mismatch of the octant edges, on a light load for the ring buffers
Nnin down in vss vss nmos_lvt nfin=2 $ 2 fins: mismatch of the octant edges, on a light load for the ring buffers
Cup up vss {wire}
Cdown down vss {wire}
.ends

.subckt phase_mux_buffer vdd vss in out
Np out in vdd vdd pmos_lvt nfin=6 $ 6 fins: drives the first interpolator stage
Nn out in vss vss nmos_lvt nfin=6 $ 6 fins: drives the first interpolator stage
.ends
