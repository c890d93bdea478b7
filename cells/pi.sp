* Pipelined phase interpolator

.subckt pi_cell vdd vss lead lag out band0 band1 band2 band3 band4 band5 fins=1 stack=1 load=0 bank=0 switch=1

* stacked inverter on the leading input
Npinv1 pinv lead vdd vdd pmos_lvt nfin={fins} $ set per stage: mismatch over the ramp's slope
Npinv2 ramp lead pinv vdd pmos_lvt nfin={fins} $ set per stage: two in series halve the current for the same area
Nninv2 ramp lead ninv vss nmos_lvt nfin={fins} $ set per stage: two in series halve the current for the same area
Nninv1 ninv lead vss vss nmos_lvt nfin={fins} $ set per stage: mismatch over the ramp's slope

* stacked branch
* Every pull-up path needs lead low and every pull-down path needs lead high,
* so the lagging input only adds drive after lead has switched and the two
* inputs never fight. The branch carries the inverter's current, so a mid
* cell lands halfway once its ramp outlasts the input spacing.
Npgate up lead vdd vdd pmos_lvt nfin={stack} $ set per stage: centres the mid cell
Nplag ramp lag up vdd pmos_lvt nfin={stack} $ set per stage: centres the mid cell
Nnlag ramp lag down vss nmos_lvt nfin={stack} $ set per stage: centres the mid cell
Nngate down lead vss vss nmos_lvt nfin={stack} $ set per stage: centres the mid cell

* integrating load
* The ramp must last at least twice the input spacing and end within half a
* period. The bank copies the ring's own bank, so the load follows the
* ring's capacitance, and with it the period and the drive of the devices.
Cload ramp vss {load*cscale}
Xbank vdd vss ramp band0 band1 band2 band3 band4 band5 pi_bank bank={bank} switch={switch}

* restoring inverter
Nprest out ramp vdd vdd pmos_lvt nfin={fins} $ set per stage: its offset over the ramp's slope
Nnrest out ramp vss vss nmos_lvt nfin={fins} $ set per stage: its offset over the ramp's slope
Cpinv pinv vss {wire}
Cninv ninv vss {wire}
Cup up vss {wire}
Cdown down vss {wire}
Cramp ramp vss {wire}
Cout out vss {wire}
.ends

.subckt pi_bank vdd vss node band0 band1 band2 band3 band4 band5 bank=0 switch=1

* ring bank weights
C0 node s0 {1.0*bank*cscale}
C1 node s1 {2.70*bank*cscale}
C2 node s2 {5.96*bank*cscale}
C3 node s3 {12.05*bank*cscale}
C4 node s4 {24.16*bank*cscale}
C5 node s5 {50.06*bank*cscale}

* switches to vdd, open when the band bit is high
N0 vdd band0 s0 vdd pmos_lvt nfin={switch} $ set per stage: about 2 fins a fF keeps every bit's RC near 2 ps
N1 vdd band1 s1 vdd pmos_lvt nfin={2*switch} $ fins follow the capacitor
N2 vdd band2 s2 vdd pmos_lvt nfin={4*switch} $ fins follow the capacitor
N3 vdd band3 s3 vdd pmos_lvt nfin={8*switch} $ fins follow the capacitor
N4 vdd band4 s4 vdd pmos_lvt nfin={16*switch} $ fins follow the capacitor
N5 vdd band5 s5 vdd pmos_lvt nfin={32*switch} $ fins follow the capacitor

* open plate hold
* An open plate is held only by off devices and would take microseconds to
* settle, so each plate goes to vdd, its switch's rail, through a resistor
* with a time constant of 4 ns against its capacitor. That is twenty periods
* at 5.0 GHz, so the ramp sees the plate as floating, and the plate settles
* within the first 20 ns of a run, with its peak 0.2 to 0.27 V above vdd at
* tt in stage 1, where the open switch starts to conduct on each peak. A
* closed switch leaves the resistor without current.
Rhold0 s0 vdd {4e-9/(1.0*bank)*rscale}
Rhold1 s1 vdd {4e-9/(2.70*bank)*rscale}
Rhold2 s2 vdd {4e-9/(5.96*bank)*rscale}
Rhold3 s3 vdd {4e-9/(12.05*bank)*rscale}
Rhold4 s4 vdd {4e-9/(24.16*bank)*rscale}
Rhold5 s5 vdd {4e-9/(50.06*bank)*rscale}
Cs0 s0 vss {wire}
Cs1 s1 vss {wire}
Cs2 s2 vss {wire}
Cs3 s3 vss {wire}
Cs4 s4 vss {wire}
Cs5 s5 vss {wire}
.ends

.subckt pi_gate vdd vss in out en enb fins=1
Nn in en out vss nmos_lvt nfin={fins} $ set per stage: RC well inside the next stage's spacing
Np in enb out vdd pmos_lvt nfin={fins} $ set per stage: RC well inside the next stage's spacing
.ends

.subckt pi_stage vdd vss x y sel selb x_next y_next band0 band1 band2 band3 band4 band5 fins=1 stack=1 load=0 bank=0 switch=1 gate=1 yload=1

* end and mid cells
* Every output comes from the same cell and restoring inverter, and each
* drives exactly one gate, so the code never shifts a pair.
Xendx vdd vss x x endx band0 band1 band2 band3 band4 band5 pi_cell fins={fins} stack={stack} load={load} bank={bank} switch={switch}
Xmidx vdd vss x y midx band0 band1 band2 band3 band4 band5 pi_cell fins={fins} stack={stack} load={load} bank={bank} switch={switch}
Xmidy vdd vss x y midy band0 band1 band2 band3 band4 band5 pi_cell fins={fins} stack={stack} load={load} bank={bank} switch={switch}
Xendy vdd vss y y endy band0 band1 band2 band3 band4 band5 pi_cell fins={fins} stack={stack} load={load} bank={bank} switch={switch}

* y load
* x drives the leading devices of both mid cells and y only their lagging
* ones, but the ramps that y's devices see run at full drive while y
* switches, so y carries more Miller charge a device. A gate load with its
* drains at the rails makes up the rest. Its size is 0.65 of the missing
* devices: with all of them b ran about 3 ps late at tt and 5.0 GHz, and
* with none about 5 ps early.
Npyload vdd y vdd vdd pmos_lvt nfin={yload} $ set per stage: a and b carry the same delay
Nnyload vss y vss vss nmos_lvt nfin={yload} $ set per stage: a and b carry the same delay

* (end x, mid) when sel is low, (mid, end y) when high
Xselx0 vdd vss endx x_next selb sel pi_gate fins={gate}
Xselx1 vdd vss midx x_next sel selb pi_gate fins={gate}
Xsely0 vdd vss midy y_next selb sel pi_gate fins={gate}
Xsely1 vdd vss endy y_next sel selb pi_gate fins={gate}
Cx_next x_next vss {wire}
Cy_next y_next vss {wire}
.ends

.subckt pi vdd vss a b code0 code1 code2 band0 band1 band2 band3 band4 band5 out

* select drivers
* Each select pair is driven here, by two inverters of equal strength, and the
* code pin sees one small inverter only. The edges that pass the select gates
* kick their gate nets. With the true select driven from outside through the
* logic's 3-fin output driver, the taps moved by up to 1.4 ps against select
* nets held by ideal sources (ss_wire2x, 4.95 GHz); with these drivers they
* stay within 0.15 ps of them.
Npw2 code2w code2 vdd vdd pmos_lvt nfin=12 $ 12 fins: a quarter of the 48-fin driver that it feeds
Nnw2 code2w code2 vss vss nmos_lvt nfin=12 $ 12 fins: a quarter of the 48-fin driver that it feeds
Nps2 code2s code2w vdd vdd pmos_lvt nfin=48 $ 48 fins: four 48-fin gates, one fin in four
Nns2 code2s code2w vss vss nmos_lvt nfin=48 $ 48 fins: four 48-fin gates, one fin in four
Npb2 code2b code2s vdd vdd pmos_lvt nfin=48 $ 48 fins: matches the true select's driver
Nnb2 code2b code2s vss vss nmos_lvt nfin=48 $ 48 fins: matches the true select's driver
Npw1 code1w code1 vdd vdd pmos_lvt nfin=4 $ 4 fins: a quarter of the 16-fin driver that it feeds
Nnw1 code1w code1 vss vss nmos_lvt nfin=4 $ 4 fins: a quarter of the 16-fin driver that it feeds
Nps1 code1s code1w vdd vdd pmos_lvt nfin=16 $ 16 fins: four 16-fin gates, one fin in four
Nns1 code1s code1w vss vss nmos_lvt nfin=16 $ 16 fins: four 16-fin gates, one fin in four
Npb1 code1b code1s vdd vdd pmos_lvt nfin=16 $ 16 fins: matches the true select's driver
Nnb1 code1b code1s vss vss nmos_lvt nfin=16 $ 16 fins: matches the true select's driver
Npb0 code0b code0 vdd vdd pmos_lvt nfin=1 $ 1 fin: two 4-fin gates
Nnb0 code0b code0 vss vss nmos_lvt nfin=1 $ 1 fin: two 4-fin gates
Nps0 code0s code0b vdd vdd pmos_lvt nfin=1 $ 1 fin: matches the complement's driver
Nns0 code0s code0b vss vss nmos_lvt nfin=1 $ 1 fin: matches the complement's driver
Ccode2w code2w vss {wire}
Ccode2s code2s vss {wire}
Ccode2b code2b vss {wire}
Ccode1w code1w vss {wire}
Ccode1s code1s vss {wire}
Ccode1b code1b vss {wire}
Ccode0s code0s vss {wire}
Ccode0b code0b vss {wire}

* first two stages
* Each stage's load per fin halves with its input spacing, so every ramp
* lasts about twice the spacing that it splits. The bank of every stage is
* about four times its fixed load and the cell's own capacitance together,
* as the ring's bank is against its stage node. Stage 2 and 3 banks at 0.44
* and 0.08 fF left their mid cells early at ff and 2.5 GHz (band 0).
Xstage1 vdd vss a b code2s code2b x1 y1 band0 band1 band2 band3 band4 band5 pi_stage fins=64 stack=76 load=100f bank=5f switch=10 gate=48 yload=192
Xstage2 vdd vss x1 y1 code1s code1b x2 y2 band0 band1 band2 band3 band4 band5 pi_stage fins=16 stack=20 load=8.8f bank=0.6f switch=1 gate=16 yload=47

* last stage passes one edge
* End y and a gate load give y2 the load of x2, as in the other stages.
Xendx vdd vss x2 x2 endx band0 band1 band2 band3 band4 band5 pi_cell fins=6 stack=6 load=1.6f bank=0.125f switch=1
Xmid vdd vss x2 y2 mid band0 band1 band2 band3 band4 band5 pi_cell fins=6 stack=6 load=1.6f bank=0.125f switch=1
Xendy vdd vss y2 y2 endy band0 band1 band2 band3 band4 band5 pi_cell fins=6 stack=6 load=1.6f bank=0.125f switch=1
Npyload vdd y2 vdd vdd pmos_lvt nfin=12 $ the mid cell's leading devices less its ramp device, as the stage-3 mid ran early at 0.65 of them
Nnyload vss y2 vss vss nmos_lvt nfin=12 $ the mid cell's leading devices less its ramp device, as the stage-3 mid ran early at 0.65 of them
Xsel0 vdd vss endx x3 code0b code0s pi_gate fins=4
Xsel1 vdd vss mid x3 code0s code0b pi_gate fins=4
Cx3 x3 vss {wire}

* output buffer
Npbuf1 buf1 x3 vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the last stage
Nnbuf1 buf1 x3 vss vss nmos_lvt nfin=2 $ 2 fins: light load on the last stage
Npbuf2 buf2 buf1 vdd vdd pmos_lvt nfin=3 $ 3 fins: taper of about two
Nnbuf2 buf2 buf1 vss vss nmos_lvt nfin=3 $ 3 fins: taper of about two
Npbuf3 out buf2 vdd vdd pmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Nnbuf3 out buf2 vss vss nmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Cbuf1 buf1 vss {wire}
Cbuf2 buf2 vss {wire}
Cout out vss {wire}
.ends
