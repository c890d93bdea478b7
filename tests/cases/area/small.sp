* area test netlist
.subckt leaf vdd vss in out fins=1 load=1f
Nn out in vss vss nmos_lvt nfin={fins} $ set per instance
Np out in vdd vdd pmos_lvt nfin={2*fins}
Cload out vss {load*cscale}
Cw out vss {wire}
.ends leaf

.subckt top vdd vss in out
X1 vdd vss in mid leaf fins=3 load=20f
X2 vdd vss mid out
+ leaf
Rbias vdd mid {50k*rscale}
C1 vdd vss 10p
.ends top

.subckt extra a b
Rx a b 2Meg
.ends extra
