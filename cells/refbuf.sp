* Reference clock buffer
.subckt refbuf vdd vss in out
Ninn mid in vss vss nmos_lvt nfin=2 $ 2 fins: light load on the reference pin
Ninp mid in vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the reference pin
Noutn out mid vss vss nmos_lvt nfin=6 $ 6 fins: 15 ps edge into the DTC and PFD
Noutp out mid vdd vdd pmos_lvt nfin=6 $ 6 fins: 15 ps edge into the DTC and PFD
Cw1 mid vss {wire}
Cw2 out vss {wire}
.ends refbuf
