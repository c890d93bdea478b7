* Pipelined phase interpolator

.subckt pi_cell vdd vss lead lag out load0 load1 load=0 extra=0 gate=3 lagfins=4

* inverter on the leading input
Npinv out lead vdd vdd pmos_lvt nfin=1 $ 1 fin: weakest leading drive
Nninv out lead vss vss nmos_lvt nfin=1 $ 1 fin: weakest leading drive

* stacked branch
* Every pull-up path needs lead low and every pull-down path needs lead high,
* so the lagging input only adds drive after lead has switched and the two
* inputs never fight.
Npgate up lead vdd vdd pmos_lvt nfin={gate} $ set per stage: sets the stack's share against the inverter
Nplag out lag up vdd pmos_lvt nfin={lagfins} $ set per stage: sets the stack's share against the inverter
Nnlag out lag down vss nmos_lvt nfin={lagfins} $ set per stage: sets the stack's share against the inverter
Nngate down lead vss vss nmos_lvt nfin={gate} $ set per stage: sets the stack's share against the inverter

* integrating load
* The output edge must last longer than half the input spacing, or the mid
* cell crosses before the lagging input has added its charge. The spacing
* scales with the period and with the drive, so the load code adds extra
* and 2*extra with them.
Cload out vss {load*cscale}
Cbit0 out bottom0 {extra*cscale}
Cbit1 out bottom1 {2*extra*cscale}
Nsw0 bottom0 load0 vss vss nmos_lvt nfin=2 $ 2 fins: RC well inside the cell's edge
Nsw1 bottom1 load1 vss vss nmos_lvt nfin=4 $ 4 fins: twice bit 0, as its capacitor
Cbottom0 bottom0 vss {wire}
Cbottom1 bottom1 vss {wire}
Cup up vss {wire}
Cdown down vss {wire}
Cout out vss {wire}
.ends

.subckt pi_gate vdd vss in out en enb
Nn in en out vss nmos_lvt nfin=2 $ 2 fins: full swing at ss and 5 GHz, same path for every code
Np in enb out vdd pmos_lvt nfin=2 $ 2 fins: full swing at ss and 5 GHz, same path for every code
.ends

.subckt pi_stage vdd vss x y sel selb x_next y_next load0 load1 load=0 extra=0 gate=3 lagfins=4

* end and mid cells
* Each input sees the same gate load for every code, and every cell output
* drives exactly one gate, so the code never shifts a pair.
Xendx vdd vss x x endx load0 load1 pi_cell load={load} extra={extra} gate={gate} lagfins={lagfins}
Xmidx vdd vss x y midx load0 load1 pi_cell load={load} extra={extra} gate={gate} lagfins={lagfins}
Xmidy vdd vss x y midy load0 load1 pi_cell load={load} extra={extra} gate={gate} lagfins={lagfins}
Xendy vdd vss y y endy load0 load1 pi_cell load={load} extra={extra} gate={gate} lagfins={lagfins}

* keep (x, mid) when sel is low, (mid, y) when high
Xselx0 vdd vss endx x_next selb sel pi_gate
Xselx1 vdd vss midx x_next sel selb pi_gate
Xsely0 vdd vss midy y_next selb sel pi_gate
Xsely1 vdd vss endy y_next sel selb pi_gate
Cx_next x_next vss {wire}
Cy_next y_next vss {wire}
.ends

.subckt pi vdd vss a b code0 code1 code2 load0 load1 out

* code complements
Npc0 code0b code0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnc0 code0b code0 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npc1 code1b code1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnc1 code1b code1 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Npc2 code2b code2 vdd vdd pmos_lvt nfin=1 $ 1 fin: static code
Nnc2 code2b code2 vss vss nmos_lvt nfin=1 $ 1 fin: static code
Ccode0b code0b vss {wire}
Ccode1b code1b vss {wire}
Ccode2b code2b vss {wire}

* first two stages
* The logic sets the load code from the ring's band code, so that the
* integrating loads follow the ring's own capacitance, which grows as the
* period grows and as the devices get faster:
*   band 49 to 63: load code 0
*   band 36 to 48: load code 1
*   band 23 to 35: load code 2
*   band 0 to 22: load code 3
* Code 0 loads stay small because the cells must still swing fully at ss
* and 5 GHz.
Xstage1 vdd vss a b code2 code2b x1 y1 load0 load1 pi_stage load=1.1f extra=3.7f gate=2 lagfins=2
Xstage2 vdd vss x1 y1 code1 code1b x2 y2 load0 load1 pi_stage load=0.05f extra=3.2f gate=2 lagfins=3

* last stage keeps only the leading edge
Xendx vdd vss x2 x2 endx load0 load1 pi_cell load=0.05f extra=1.05f gate=2 lagfins=2
Xmidx vdd vss x2 y2 midx load0 load1 pi_cell load=0.05f extra=1.05f gate=2 lagfins=2
Xsel0 vdd vss endx x3 code0b code0 pi_gate
Xsel1 vdd vss midx x3 code0 code0b pi_gate
Cx3 x3 vss {wire}

* y2 dummy load
* The inverter stands in for the cell inputs that y2 no longer drives, so
* that the last pair keeps the spacing of the others.
Npdummy dummy y2 vdd vdd pmos_lvt nfin=6 $ 6 fins: y2 carries the gate load that x2 does
Nndummy dummy y2 vss vss nmos_lvt nfin=6 $ 6 fins: y2 carries the gate load that x2 does
Cdummy dummy vss {wire}

* output buffer
Npbuf1 buf1 x3 vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the last cell
Nnbuf1 buf1 x3 vss vss nmos_lvt nfin=2 $ 2 fins: light load on the last cell
Npbuf2 buf2 buf1 vdd vdd pmos_lvt nfin=3 $ 3 fins: taper of about two
Nnbuf2 buf2 buf1 vss vss nmos_lvt nfin=3 $ 3 fins: taper of about two
Npbuf3 out buf2 vdd vdd pmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Nnbuf3 out buf2 vss vss nmos_lvt nfin=6 $ 6 fins: sampled slope near 2e10 V/s, which keeps the detector linear over +-17 ps
Cbuf1 buf1 vss {wire}
Cbuf2 buf2 vss {wire}
Cout out vss {wire}
.ends
