* Tri-state phase-frequency detector

* Flip-flop with d tied high
* Five NAND gates: m is set while ck is low and held while it is high, q takes
* m on the rising edge, and rstn clears both. Every NAND has a 1-fin pMOS from
* its stack node to vdd, driven by the lower input, so the node sits at vdd
* whenever the lower device is off instead of floating between two off devices.
.subckt pfd_flop vdd vss ck rstn qb

* master, x = nand(m, rstn)
Nxp1 x m vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nxp2 x rstn vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nxn1 x m kx vss nmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nxn2 kx rstn vss vss nmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nxk kx rstn vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* master, m = nand(ck, x)
Nmp1 m ck vdd vdd pmos_lvt nfin=1 $ 1 fin: drives two NAND inputs
Nmp2 m x vdd vdd pmos_lvt nfin=1 $ 1 fin: drives two NAND inputs
Nmn1 m x km vss nmos_lvt nfin=1 $ 1 fin: drives two NAND inputs
Nmn2 km ck vss vss nmos_lvt nfin=1 $ 1 fin: drives two NAND inputs
Nmk km ck vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* edge, s = nand(ck, m)
Nsp1 s ck vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nsp2 s m vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nsn1 s m ks vss nmos_lvt nfin=2 $ 2 fins: stacked, sets the clock-to-output delay
Nsn2 ks ck vss vss nmos_lvt nfin=2 $ 2 fins: stacked, sets the clock-to-output delay
Nsk ks ck vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* slave, q = nand(s, qb)
Nqp1 q s vdd vdd pmos_lvt nfin=2 $ 2 fins: the rising edge of q is the detector's delay
Nqp2 q qb vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper side of the latch
Nqn1 q qb kq vss nmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nqn2 kq s vss vss nmos_lvt nfin=1 $ 1 fin: drives one NAND input
Nqk kq s vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* slave, qb = nand(q, rstn)
Nbp1 qb q vdd vdd pmos_lvt nfin=1 $ 1 fin: drives a NAND and the output inverter
Nbp2 qb rstn vdd vdd pmos_lvt nfin=1 $ 1 fin: drives a NAND and the output inverter
Nbn1 qb q kb vss nmos_lvt nfin=2 $ 2 fins: stacked, sets the clock-to-output delay
Nbn2 kb rstn vss vss nmos_lvt nfin=2 $ 2 fins: stacked, sets the clock-to-output delay
Nbk kb rstn vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* wire loads
C1 x vss {wire}
C2 kx vss {wire}
C3 m vss {wire}
C4 km vss {wire}
C5 s vss {wire}
C6 ks vss {wire}
C7 q vss {wire}
C8 kq vss {wire}
C9 kb vss {wire}
.ends pfd_flop

.subckt pfd vdd vss ref div up dn

* flip-flops, set by the rising edges
Xup vdd vss ref rstn upb pfd_flop
Xdn vdd vss div rstn dnb pfd_flop

* outputs
Np1 up upb vdd vdd pmos_lvt nfin=2 $ 2 fins: drives the helper pump and the reset gate
Nn1 up upb vss vss nmos_lvt nfin=2 $ 2 fins: drives the helper pump and the reset gate
Np2 dn dnb vdd vdd pmos_lvt nfin=2 $ 2 fins: drives the helper pump and the reset gate
Nn2 dn dnb vss vss nmos_lvt nfin=2 $ 2 fins: drives the helper pump and the reset gate

* reset when both are high
* up and dn are both low between pulses, so n1 is held at vdd by Np7.
Np3 both up vdd vdd pmos_lvt nfin=1
Np4 both dn vdd vdd pmos_lvt nfin=1
Nn3 both up n1 vss nmos_lvt nfin=1
Nn4 n1 dn vss vss nmos_lvt nfin=1
Np7 n1 dn vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* reset delay
* The RC stretches the overlap of up and dn beyond the flip-flops' reset
* time, so short phase errors still give full pulses and no dead zone.
R1 both late {20k*rscale}
C1 late vss {4f*cscale}
Np5 lateb late vdd vdd pmos_lvt nfin=1
Nn5 lateb late vss vss nmos_lvt nfin=1
Np6 rstn lateb vdd vdd pmos_lvt nfin=2 $ 2 fins: clears six NAND inputs
Nn6 rstn lateb vss vss nmos_lvt nfin=2 $ 2 fins: clears six NAND inputs

* wire loads
C2 upb vss {wire}
C3 dnb vss {wire}
C4 up vss {wire}
C5 dn vss {wire}
C6 both vss {wire}
C7 n1 vss {wire}
C8 late vss {wire}
C9 lateb vss {wire}
C10 rstn vss {wire}
.ends pfd
