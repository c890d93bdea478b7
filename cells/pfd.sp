* Tri-state phase-frequency detector

.subckt pfd vdd vss ref div up dn

* kit flip-flops, set by the rising edges
Xup vss vdd ref vdd rstn vdd upb DFFASRHQNx1_ASAP7_75t_L
Xdn vss vdd div vdd rstn vdd dnb DFFASRHQNx1_ASAP7_75t_L

* outputs
Np1 up upb vdd vdd pmos_lvt nfin=2
Nn1 up upb vss vss nmos_lvt nfin=2
Np2 dn dnb vdd vdd pmos_lvt nfin=2
Nn2 dn dnb vss vss nmos_lvt nfin=2

* reset when both are high
Np3 both up vdd vdd pmos_lvt nfin=1
Np4 both dn vdd vdd pmos_lvt nfin=1
Nn3 both up n1 vss nmos_lvt nfin=1
Nn4 n1 dn vss vss nmos_lvt nfin=1

* reset delay
* The RC stretches the overlap of up and dn beyond the flip-flops' reset
* time, so short phase errors still give full pulses and no dead zone.
R1 both late {20k*rscale}
C1 late vss {4f*cscale}
Np5 lateb late vdd vdd pmos_lvt nfin=1
Nn5 lateb late vss vss nmos_lvt nfin=1
Np6 rstn lateb vdd vdd pmos_lvt nfin=2
Nn6 rstn lateb vss vss nmos_lvt nfin=2

* wire loads
C2 upb vss {wire}
C3 dnb vss {wire}
C4 up vss {wire}
C5 dn vss {wire}
C6 both vss {wire}
C7 n1 vss {wire}
C8 lateb vss {wire}
C9 rstn vss {wire}
.ends pfd
