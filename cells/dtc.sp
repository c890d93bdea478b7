* Switched-load reference DTC

.subckt dtc vdd vss in code0 code1 code2 code3 code4 code5 out

* reference inverter
Npref load in vdd vdd pmos_lvt nfin=2 $ 2 fins: the falling input edge is not timed
Nnref load in vss vss nmos_lvt nfin=2 $ 2 fins: sets the range, at least 12.5 ps at ff
Cload load vss {wire}

* binary load
* An off switch leaves its plate floating on its own junction and wire load,
* which still couples part of the capacitor. The capacitors are therefore
* larger than binary at the low bits, so that the difference between on
* and off, and not the capacitor, doubles from bit to bit.
Cbit0 load bottom0 {0.17f*cscale}
Cbit1 load bottom1 {0.28f*cscale}
Cbit2 load bottom2 {0.54f*cscale}
Cbit3 load bottom3 {0.83f*cscale}
Cbit4 load bottom4 {1.57f*cscale}
Cbit5 load bottom5 {3.03f*cscale}
Nsw0 bottom0 code0 vss vss nmos_lvt nfin=1 $ 1 fin: smallest switch
Nsw1 bottom1 code1 vss vss nmos_lvt nfin=1 $ 1 fin: smallest switch
Nsw2 bottom2 code2 vss vss nmos_lvt nfin=1 $ 1 fin: smallest switch
Nsw3 bottom3 code3 vss vss nmos_lvt nfin=2 $ 2 fins: scaled with the capacitor
Nsw4 bottom4 code4 vss vss nmos_lvt nfin=4 $ 4 fins: scaled with the capacitor
Nsw5 bottom5 code5 vss vss nmos_lvt nfin=8 $ 8 fins: scaled with the capacitor

* open plate hold
* An open plate is held only by off devices and would take microseconds to
* settle, so each plate goes to vss, its switch's rail, through a resistor
* with a time constant of 4 ns against its capacitor. The timed edge lasts
* tens of ps and sees the plate as floating. The plate then sits where it
* starts when its switch opens, its low end at vss where the open switch
* holds it, so its level does not depend on how long the bit has been open.
Rhold0 bottom0 vss {4e-9/0.17f*rscale}
Rhold1 bottom1 vss {4e-9/0.28f*rscale}
Rhold2 bottom2 vss {4e-9/0.54f*rscale}
Rhold3 bottom3 vss {4e-9/0.83f*rscale}
Rhold4 bottom4 vss {4e-9/1.57f*rscale}
Rhold5 bottom5 vss {4e-9/3.03f*rscale}
Cbottom0 bottom0 vss {wire}
Cbottom1 bottom1 vss {wire}
Cbottom2 bottom2 vss {wire}
Cbottom3 bottom3 vss {wire}
Cbottom4 bottom4 vss {wire}
Cbottom5 bottom5 vss {wire}

* restoring inverter
Nprest out load vdd vdd pmos_lvt nfin=3 $ 3 fins: 4-fin inverter load
Nnrest out load vss vss nmos_lvt nfin=3 $ 3 fins: 4-fin inverter load
Cout out vss {wire}
.ends
