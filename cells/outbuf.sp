* Output clock buffer

.subckt outbuf vdd vss in out

* taper of about three, five stages, so out is in inverted
* 1 fin each: input load of a 2-fin inverter
Np1 n1 in vdd vdd pmos_lvt nfin=1
Nn1 n1 in vss vss nmos_lvt nfin=1
Np2 n2 n1 vdd vdd pmos_lvt nfin=3
Nn2 n2 n1 vss vss nmos_lvt nfin=3
Np3 n3 n2 vdd vdd pmos_lvt nfin=10
Nn3 n3 n2 vss vss nmos_lvt nfin=10
Np4 n4 n3 vdd vdd pmos_lvt nfin=32
Nn4 n4 n3 vss vss nmos_lvt nfin=32
* 100 fins: 100 fF edges under 40 ps at ss
Np5 out n4 vdd vdd pmos_lvt nfin=100
Nn5 out n4 vss vss nmos_lvt nfin=100

* wire loads
C1 n1 vss {wire}
C2 n2 vss {wire}
C3 n3 vss {wire}
C4 n4 vss {wire}
C5 out vss {wire}
.ends outbuf
