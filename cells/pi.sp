* Pipelined phase interpolator

.subckt pi_cell vdd vss lead lag out load=0 gate=3 lagfins=4

* inverter on the leading input
Npinv out lead vdd vdd pmos_lvt nfin=1 $ 1 fin: weakest leading drive
Nninv out lead vss vss nmos_lvt nfin=1 $ 1 fin: weakest leading drive

* stacked branch
* Every pull-up path needs lead low and every pull-down path needs lead high,
* so the lagging input only adds drive after lead has switched and the two
* inputs never fight.
Npgate up lead vdd vdd pmos_lvt nfin={gate} $ set per stage: mid cell lands at half spacing
Nplag out lag up vdd pmos_lvt nfin={lagfins} $ gate+1: lag input loads like the lead input
Nnlag out lag down vss nmos_lvt nfin={lagfins} $ gate+1: lag input loads like the lead input
Nngate down lead vss vss nmos_lvt nfin={gate} $ set per stage: mid cell lands at half spacing

* integrating load
* The output edge must last longer than half the input spacing, or the mid
* cell crosses before the lagging input has added its charge.
Cload out vss {load*cscale}
Cup up vss {wire}
Cdown down vss {wire}
Cout out vss {wire}
.ends

.subckt pi_gate vdd vss in out en enb
Nn in en out vss nmos_lvt nfin=1 $ 1 fin: same path for every code
Np in enb out vdd pmos_lvt nfin=1 $ 1 fin: same path for every code
.ends

.subckt pi_stage vdd vss x y sel selb x_next y_next load=0 gate=3 lagfins=4

* end and mid cells
* Both inputs see the same gate load for every code, and every cell output
* drives exactly one gate, so the code never shifts a pair.
Xendx vdd vss x x endx pi_cell load={load} gate={gate} lagfins={lagfins}
Xmidx vdd vss x y midx pi_cell load={load} gate={gate} lagfins={lagfins}
Xmidy vdd vss x y midy pi_cell load={load} gate={gate} lagfins={lagfins}
Xendy vdd vss y y endy pi_cell load={load} gate={gate} lagfins={lagfins}

* keep (x, mid) when sel is low, (mid, y) when high
Xselx0 vdd vss endx x_next selb sel pi_gate
Xselx1 vdd vss midx x_next sel selb pi_gate
Xsely0 vdd vss midy y_next selb sel pi_gate
Xsely1 vdd vss endy y_next sel selb pi_gate
Cx_next x_next vss {wire}
Cy_next y_next vss {wire}
.ends

.subckt pi vdd vss a b code0 code1 code2 out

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
* Stage sizes and loads were tuned on the tap sweep at 4.8 GHz, each stage
* for half its own input spacing.
Xstage1 vdd vss a b code2 code2b x1 y1 pi_stage load=3.5f gate=4 lagfins=5
Xstage2 vdd vss x1 y1 code1 code1b x2 y2 pi_stage load=1.2f gate=2 lagfins=3

* last stage keeps only the leading edge
Xendx vdd vss x2 x2 endx pi_cell load=0.5f gate=2 lagfins=3
Xmidx vdd vss x2 y2 midx pi_cell load=0.5f gate=2 lagfins=3
Xsel0 vdd vss endx x3 code0b code0 pi_gate
Xsel1 vdd vss midx x3 code0 code0b pi_gate
Cx3 x3 vss {wire}

* y2 dummy load
* The inverter stands in for the cell inputs that y2 no longer drives, so
* that the last pair keeps the spacing of the others.
Npdummy dummy y2 vdd vdd pmos_lvt nfin=6 $ 6 fins: gate load of one end cell
Nndummy dummy y2 vss vss nmos_lvt nfin=6 $ 6 fins: gate load of one end cell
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
