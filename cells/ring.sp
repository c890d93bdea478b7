* Four-stage ring oscillator

.subckt ring vdd vss vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7

* Stages, rails crossed at stage 0
Xstage0 vdd vss vsn b3 a3 a0 b0 ring_stage
Xstage1 vdd vss vsn a0 b0 a1 b1 ring_stage
Xstage2 vdd vss vsn a1 b1 a2 b2 ring_stage
Xstage3 vdd vss vsn a2 b2 a3 b3 ring_stage

* Starved ground rail
* The fixed footer carries most of the ring current and degenerates the rail,
* so the control devices move vsn almost linearly. The nMOS control stack adds
* gain in the upper half of the vctrl window, and the pMOS bleed, which lifts
* vsn less as vctrl rises, adds it in the lower half where the nMOS stack is
* below threshold.
* 2 x 84 fins in series: sets vsn near 0.2 V, light starving with the range kept at ss
Nfix1 vsn vdd fix vss nmos_lvt nfin=84
Nfix2 fix vdd vss vss nmos_lvt nfin=84
* 4 x 84 fins in series: long channel keeps its gain rising to the top of the window
Nctl1 vsn vctrl ctl1 vss nmos_lvt nfin=84
Nctl2 ctl1 vctrl ctl2 vss nmos_lvt nfin=84
Nctl3 ctl2 vctrl ctl3 vss nmos_lvt nfin=84
Nctl4 ctl3 vctrl vss vss nmos_lvt nfin=84
* 2 x 30 fins in series: gain at the bottom of the window, off at the top
Nbleed1 vsn vctrl bleed vdd pmos_lvt nfin=30
Nbleed2 bleed vctrl vdd vdd pmos_lvt nfin=30
* 1.2 pF: holds the starved rail steady against the stage currents
Cvsn vsn vss {1.2p*cscale}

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
Cwctl1 ctl1 vss {wire}
Cwctl2 ctl2 vss {wire}
Cwctl3 ctl3 vss {wire}
Cwbleed bleed vss {wire}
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
* 2 x 144 fins in series: doubled length for flicker, width for the ring's share of the jitter
Npa1 vdd ina pa vdd pmos_lvt nfin=144
Npa2 pa ina outa vdd pmos_lvt nfin=144
* 2 x 144 fins in series: matches the pull-up
Nna1 outa ina na vsn nmos_lvt nfin=144
Nna2 na ina vsn vsn nmos_lvt nfin=144

* Rail b inverter
* 2 x 144 fins in series: as rail a
Npb1 vdd inb pb vdd pmos_lvt nfin=144
Npb2 pb inb outb vdd pmos_lvt nfin=144
* 2 x 144 fins in series: as rail a
Nnb1 outb inb nb vsn nmos_lvt nfin=144
Nnb2 nb inb vsn vsn nmos_lvt nfin=144

* Cross-coupled keepers
* 36 fins: half the drive of the stacked inverter, so the pair cannot latch the ring
Nka1 outa outb vdd vdd pmos_lvt nfin=36
Nka2 outa outb vsn vsn nmos_lvt nfin=36
Nkb1 outb outa vdd vdd pmos_lvt nfin=36
Nkb2 outb outa vsn vsn nmos_lvt nfin=36

* Wire loads
Cwpa pa vss {wire}
Cwna na vss {wire}
Cwpb pb vss {wire}
Cwnb nb vss {wire}
.ends ring_stage

* A band bit at vdd opens its switch, which removes the capacitor and raises
* the frequency. Bit 0 sets the top band step. The upper bits weigh 2.1 to
* 2.6 times the bit below instead of 2, which leaves steps of up to 11 % at
* the carries, where the vctrl window tunes 15 % or more, and widens the bank
* enough to reach 2.5 GHz at ff with the capacitors at 0.8 of nominal.
.subckt ring_bank vdd vss node band0 band1 band2 band3 band4 band5

* Weighted capacitors
C0 node s0 {1.61f*cscale}
C1 node s1 {4.34f*cscale}
C2 node s2 {9.59f*cscale}
C3 node s3 {19.4f*cscale}
C4 node s4 {38.9f*cscale}
C5 node s5 {80.6f*cscale}

* Switches to vdd
* 4 fins: on-resistance times capacitance as the other bits, so every bit loses the same share
N0 vdd band0 s0 vdd pmos_lvt nfin=4
* 8 fins: fins follow the capacitor
N1 vdd band1 s1 vdd pmos_lvt nfin=8
* 16 fins: fins follow the capacitor
N2 vdd band2 s2 vdd pmos_lvt nfin=16
* 32 fins: fins follow the capacitor
N3 vdd band3 s3 vdd pmos_lvt nfin=32
* 64 fins: fins follow the capacitor
N4 vdd band4 s4 vdd pmos_lvt nfin=64
* 128 fins: fins follow the capacitor
N5 vdd band5 s5 vdd pmos_lvt nfin=128

* Open plate hold
* An open plate is held only by off devices and would take microseconds to
* settle, so each plate goes to vdd, its switch's rail, through a resistor
* with a time constant of 4 ns against its capacitor. That is twenty periods
* at 5.0 GHz, so the edges see the plate as floating, and the plate settles
* within the first 20 ns of a run, with its peak about 0.16 V above vdd at tt,
* where the open switch starts to conduct on each peak. A closed switch
* leaves the resistor without current.
Rhold0 s0 vdd {4e-9/1.61f*rscale}
Rhold1 s1 vdd {4e-9/4.34f*rscale}
Rhold2 s2 vdd {4e-9/9.59f*rscale}
Rhold3 s3 vdd {4e-9/19.4f*rscale}
Rhold4 s4 vdd {4e-9/38.9f*rscale}
Rhold5 s5 vdd {4e-9/80.6f*rscale}

* Wire loads
Cws0 s0 vss {wire}
Cws1 s1 vss {wire}
Cws2 s2 vss {wire}
Cws3 s3 vss {wire}
Cws4 s4 vss {wire}
Cws5 s5 vss {wire}
.ends ring_bank

.subckt ring_buffer vdd vss in out
* 24 fins: twice the pull-down, which lifts the trip point towards the middle of
* the node's swing (vsn to vdd), so the phases keep a duty near 50 %
Np out in vdd vdd pmos_lvt nfin=24
* 12 fins: 5.8 mV sigma over a stage node near 1.5e10 V/s at ss, about 0.25 ps a phase with the pull-up
Nn out in vss vss nmos_lvt nfin=12
.ends ring_buffer
