* Four-stage ring oscillator

.subckt ring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7

* Stages, rails crossed at stage 0
Xstage0 vdd vss vsn b3 a3 a0 b0 ring_stage
Xstage1 vdd vss vsn a0 b0 a1 b1 ring_stage
Xstage2 vdd vss vsn a1 b1 a2 b2 ring_stage
Xstage3 vdd vss vsn a2 b2 a3 b3 ring_stage

* Starved ground rail
* 2 x 14 fins in series: carries the ring at the bottom of the vctrl window, so the starving stays light
Nfix1 vsn vdd fix vss nmos_lvt nfin=14
Nfix2 fix vdd vss vss nmos_lvt nfin=14
* 2 x 16 fins in series: 12 % tuning over the vctrl window, so a band step of 8 % at ss still overlaps
Nctl1 vsn vctrl ctl vss nmos_lvt nfin=16
Nctl2 ctl vctrl vss vss nmos_lvt nfin=16
* 100 fF: holds the starved rail steady against the stage currents
Cvsn vsn vss {100f*cscale}

* Band bank on every stage node
Xbank0 vdd vss a0 band0 band1 band2 band3 band4 band5 ring_bank
Xbank1 vdd vss a1 band0 band1 band2 band3 band4 band5 ring_bank
Xbank2 vdd vss a2 band0 band1 band2 band3 band4 band5 ring_bank
Xbank3 vdd vss a3 band0 band1 band2 band3 band4 band5 ring_bank
Xbank4 vdd vss b0 band0 band1 band2 band3 band4 band5 ring_bank
Xbank5 vdd vss b1 band0 band1 band2 band3 band4 band5 ring_bank
Xbank6 vdd vss b2 band0 band1 band2 band3 band4 band5 ring_bank
Xbank7 vdd vss b3 band0 band1 band2 band3 band4 band5 ring_bank

* Phase buffers, each inverting its stage node
Xbuffer0 vdd vss b0 p0 ring_buffer
Xbuffer1 vdd vss a1 p1 ring_buffer
Xbuffer2 vdd vss b2 p2 ring_buffer
Xbuffer3 vdd vss a3 p3 ring_buffer
Xbuffer4 vdd vss a0 p4 ring_buffer
Xbuffer5 vdd vss b1 p5 ring_buffer
Xbuffer6 vdd vss a2 p6 ring_buffer
Xbuffer7 vdd vss b3 p7 ring_buffer

* Wire loads
Cwa0 a0 vss {wire}
Cwa1 a1 vss {wire}
Cwa2 a2 vss {wire}
Cwa3 a3 vss {wire}
Cwb0 b0 vss {wire}
Cwb1 b1 vss {wire}
Cwb2 b2 vss {wire}
Cwb3 b3 vss {wire}
Cwvsn vsn vss {wire}
Cwfix fix vss {wire}
Cwctl ctl vss {wire}
Cwp0 p0 vss {wire}
Cwp1 p1 vss {wire}
Cwp2 p2 vss {wire}
Cwp3 p3 vss {wire}
Cwp4 p4 vss {wire}
Cwp5 p5 vss {wire}
Cwp6 p6 vss {wire}
Cwp7 p7 vss {wire}
.ends ring

.subckt ring_stage vdd vss vsn ina inb outa outb

* Rail a inverter
* 2 x 12 fins in series: doubled length for flicker, band 63 still reaches 5.4 GHz at ss
Npa1 vdd ina pa vdd pmos_lvt nfin=12
Npa2 pa ina outa vdd pmos_lvt nfin=12
* 2 x 12 fins in series: matches the pull-up
Nna1 outa ina na vsn nmos_lvt nfin=12
Nna2 na ina vsn vsn nmos_lvt nfin=12

* Rail b inverter
* 2 x 12 fins in series: as rail a
Npb1 vdd inb pb vdd pmos_lvt nfin=12
Npb2 pb inb outb vdd pmos_lvt nfin=12
* 2 x 12 fins in series: as rail a
Nnb1 outb inb nb vsn nmos_lvt nfin=12
Nnb2 nb inb vsn vsn nmos_lvt nfin=12

* Cross-coupled keepers
* 3 fins: half the drive of the stacked inverter, so the pair cannot latch the ring
Nka1 outa outb vdd vdd pmos_lvt nfin=3
Nka2 outa outb vsn vsn nmos_lvt nfin=3
Nkb1 outb outa vdd vdd pmos_lvt nfin=3
Nkb2 outb outa vsn vsn nmos_lvt nfin=3

* Wire loads
Cwpa pa vss {wire}
Cwna na vss {wire}
Cwpb pb vss {wire}
Cwnb nb vss {wire}
.ends ring_stage

* A band bit at vdd opens its switch, which removes the capacitor and raises
* the frequency. The small capacitors are sized up from binary because the
* fixed wire load on an open switch node hides a larger share of them.
.subckt ring_bank vdd vss node band0 band1 band2 band3 band4 band5

* Binary capacitors
C0 node s0 {0.45f*cscale}
C1 node s1 {0.88f*cscale}
C2 node s2 {1.54f*cscale}
C3 node s3 {2.81f*cscale}
C4 node s4 {5.35f*cscale}
C5 node s5 {10.6f*cscale}

* Switches to vdd
* 1 fin: smallest switch
N0 vdd band0 s0 vdd pmos_lvt nfin=1
* 1 fin: same on-resistance times capacitance as bits 2 to 5
N1 vdd band1 s1 vdd pmos_lvt nfin=1
* 2 fins: fins follow the capacitor, so every bit loses the same share to its switch
N2 vdd band2 s2 vdd pmos_lvt nfin=2
* 4 fins: as bit 2
N3 vdd band3 s3 vdd pmos_lvt nfin=4
* 8 fins: as bit 2
N4 vdd band4 s4 vdd pmos_lvt nfin=8
* 16 fins: as bit 2
N5 vdd band5 s5 vdd pmos_lvt nfin=16

* Wire loads
Cws0 s0 vss {wire}
Cws1 s1 vss {wire}
Cws2 s2 vss {wire}
Cws3 s3 vss {wire}
Cws4 s4 vss {wire}
Cws5 s5 vss {wire}
.ends ring_bank

.subckt ring_buffer vdd vss in out
* 4 fins: a sixth of the next stage's gate load, yet drives the p0 load
Np out in vdd vdd pmos_lvt nfin=4
* 4 fins: matches the pull-up
Nn out in vss vss nmos_lvt nfin=4
.ends ring_buffer
