* Dead-zone helper pump with escape flag

.subckt fll_pump vdd vss up dn en acquire band0 band1 band2 band3 band4 band5 ibias vctrl escape

* dead-zone delay, rises late and clears at once
* x1 discharges through R1 while up or dn is high and precharges when both are low.
Np1 n1 up vdd vdd pmos_lvt nfin=1
Np2 x1 dn n1 vdd pmos_lvt nfin=1
Nn1 m1 up vss vss nmos_lvt nfin=1
Nn2 m1 dn vss vss nmos_lvt nfin=1
R1 x1 m1 {70k*rscale}
C1 x1 vss {7f*cscale}
Np3 d1 x1 vdd vdd pmos_lvt nfin=1
Nn3 d1 x1 vss vss nmos_lvt nfin=1

* second delay, the escape window
Np4 x2 d1 vdd vdd pmos_lvt nfin=1
Nn4 m2 d1 vss vss nmos_lvt nfin=1
R2 x2 m2 {70k*rscale}
C2 x2 vss {7f*cscale}
Np5 d2 x2 vdd vdd pmos_lvt nfin=1
Nn5 d2 x2 vss vss nmos_lvt nfin=1

* escape stretch, rises at once and holds about 2.5 ns
Np6 x3 d2 m3 vdd pmos_lvt nfin=1
R3 vdd m3 {150k*rscale}
Nn6 x3 d2 vss vss nmos_lvt nfin=1
C3 x3 vss {18f*cscale}
Np7 escape x3 vdd vdd pmos_lvt nfin=1
Nn7 escape x3 vss vss nmos_lvt nfin=1

* dead-zone bypass, d1a is d1 or acquire
* A NAND on x1 beside d1's inverter, so the dead zone keeps its delay and
* the escape path still sees d1 alone.
Np25 acqb acquire vdd vdd pmos_lvt nfin=1 $ 1 fin: static input, one gate load
Nn25 acqb acquire vss vss nmos_lvt nfin=1 $ 1 fin: static input, one gate load
Np26 d1a x1 vdd vdd pmos_lvt nfin=1
Np27 d1a acqb vdd vdd pmos_lvt nfin=1
Nn26 d1a x1 n10 vss nmos_lvt nfin=1
Nn27 n10 acqb vss vss nmos_lvt nfin=1
Nn28 n10 acquire vss vss nmos_lvt nfin=1 $ 1 fin: only holds the stack node while acquiring

* up switch drive, low while up, d1a and en are high
Np8 gupb up vdd vdd pmos_lvt nfin=1
Np9 gupb d1a vdd vdd pmos_lvt nfin=1
Np10 gupb en vdd vdd pmos_lvt nfin=1
Nn8 gupb up n2 vss nmos_lvt nfin=1
Nn9 n2 d1a n3 vss nmos_lvt nfin=1
Nn10 n3 en vss vss nmos_lvt nfin=1
* en is static and d1a is low between pulses, so n2 and n3 are held at vdd
* whenever a device below them is off.
Np19 n2 d1a vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node
Np20 n3 en vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node
Np22 n2 en vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

* bias, diode at ibias and a quarter copy for the sink
* Series pairs everywhere: longer channel for matching and output resistance.
* 8 fins: one fin of a mirror below carries an eighth of ibias
Np11 ibias ibias n4 vdd pmos_lvt nfin=8
Np12 n4 ibias vdd vdd pmos_lvt nfin=8
Np13 nd ibias n5 vdd pmos_lvt nfin=2
Np14 n5 ibias vdd vdd pmos_lvt nfin=2
Nn11 nd nd n6 vss nmos_lvt nfin=2
Nn12 n6 nd vss vss nmos_lvt nfin=2

* band inverters for the pMOS branch switches
Np28 band4b band4 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code, one gate load
Nn29 band4b band4 vss vss nmos_lvt nfin=1 $ 1 fin: static code, one gate load
Np29 band5b band5 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code, one gate load
Nn30 band5b band5 vss vss nmos_lvt nfin=1 $ 1 fin: static code, one gate load

* up source, 1.5 times ibias plus the band's share
* The helper loop's gain is the current times K', and K' falls by about 15 %
* from the lowest to the highest band that serves the range at every corner,
* so band5 adds 2/8 and band4 1/8 of ibias. Below band4 a bit would weigh
* less than one fin and is left out, at most 6 % of the current.
Np15 s1 ibias n7 vdd pmos_lvt nfin=12
Np16 n7 ibias vdd vdd pmos_lvt nfin=12
Np30 s1 band5b u5 vdd pmos_lvt nfin=1
Np31 u5 ibias n11 vdd pmos_lvt nfin=2
Np32 n11 ibias vdd vdd pmos_lvt nfin=2
Np33 s1 band4b u4 vdd pmos_lvt nfin=1
Np34 u4 ibias n12 vdd pmos_lvt nfin=1
Np35 n12 ibias vdd vdd pmos_lvt nfin=1

* up switches, two in series to cut leakage while off
Np17 s2 gupb s1 vdd pmos_lvt nfin=1
Np18 vctrl gupb s2 vdd pmos_lvt nfin=1
* s2 would sit between the two off switches
Nn22 s2 gupb park vss nmos_lvt nfin=1 $ 1 fin: only holds s2 at the park level

* down sink, en twice in the switch stack for the same reason
Nn13 vctrl dn s3 vss nmos_lvt nfin=1
Nn14 s3 d1a s4 vss nmos_lvt nfin=1
Nn15 s4 en s5 vss nmos_lvt nfin=1
Nn16 s5 en s6 vss nmos_lvt nfin=1
* With en low s5 would sit between the two off en switches, so it is held at
* vss. s4 is not held, because a device from s4 to a rail would sink vctrl
* through dn and d1a while the helper is disabled.
Np21 enb en vdd vdd pmos_lvt nfin=1 $ 1 fin: static enable, one gate load
Nn23 enb en vss vss nmos_lvt nfin=1 $ 1 fin: static enable, one gate load
Nn24 s5 enb vss vss nmos_lvt nfin=1 $ 1 fin: only holds the stack node

* sink weights as the up source's, against the quarter copy in nd
Nn17 s6 nd n8 vss nmos_lvt nfin=12
Nn18 n8 nd vss vss nmos_lvt nfin=12
Nn31 s6 band5 v5 vss nmos_lvt nfin=1
Nn32 v5 nd n13 vss nmos_lvt nfin=2
Nn33 n13 nd vss vss nmos_lvt nfin=2
Nn34 s6 band4 v4 vss nmos_lvt nfin=1
Nn35 v4 nd n14 vss nmos_lvt nfin=1
Nn36 n14 nd vss vss nmos_lvt nfin=1

* up current steered into a diode while off
* The diode holds s1 inside the vctrl window, so the off switches see their
* gates at vdd, 0.2 V or more beyond both terminals, instead of at Vgs = 0.
* 4 fins: carries the full up current with little drop
Nn19 s1 gupb park vss nmos_lvt nfin=4
* 4 fins in series: about 0.3 V at the up current, near the window's middle
Nn20 park park n9 vss nmos_lvt nfin=4
Nn21 n9 park vss vss nmos_lvt nfin=4

* wire loads
C4 n1 vss {wire}
C5 x1 vss {wire}
C6 m1 vss {wire}
C7 d1 vss {wire}
C8 x2 vss {wire}
C9 m2 vss {wire}
C10 d2 vss {wire}
C11 x3 vss {wire}
C12 m3 vss {wire}
C13 escape vss {wire}
C14 gupb vss {wire}
C15 n2 vss {wire}
C16 n3 vss {wire}
C17 n4 vss {wire}
C18 nd vss {wire}
C19 n5 vss {wire}
C20 n6 vss {wire}
C21 s1 vss {wire}
C22 n7 vss {wire}
C23 s2 vss {wire}
C24 s3 vss {wire}
C25 s4 vss {wire}
C26 s5 vss {wire}
C27 s6 vss {wire}
C28 n8 vss {wire}
C29 park vss {wire}
C30 n9 vss {wire}
C31 enb vss {wire}
C32 acqb vss {wire}
C33 d1a vss {wire}
C34 n10 vss {wire}
C35 band4b vss {wire}
C36 band5b vss {wire}
C37 u5 vss {wire}
C38 n11 vss {wire}
C39 u4 vss {wire}
C40 n12 vss {wire}
C41 v5 vss {wire}
C42 n13 vss {wire}
C43 v4 vss {wire}
C44 n14 vss {wire}
.ends fll_pump
