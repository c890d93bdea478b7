* Clocked duty detector with chopping

.subckt duty_det vdd vss out outb clk chop sign

* two-pole averages
* The first pole takes the 5 GHz ripple down to tens of mV and the second
* to about a mV, which the comparator sees at a fixed phase of the ripple
* because the output runs at exactly 20 times the clock. The second stage
* has the higher impedance, so that it does not load the first and the
* slower pole stays near its own 1 ns.
Rout1 out avg_out1 {40k*rscale} $ 40 kOhm: the complement still swings to its rails
Cout1 avg_out1 vss {12.5f*cscale} $ 0.5 ns
Rout2 avg_out1 avg_out {100k*rscale}
Cout2 avg_out vss {10f*cscale} $ 1 ns
Routb1 outb avg_outb1 {40k*rscale} $ 40 kOhm: the complement still swings to its rails
Coutb1 avg_outb1 vss {12.5f*cscale} $ 0.5 ns
Routb2 avg_outb1 avg_outb {100k*rscale}
Coutb2 avg_outb vss {10f*cscale} $ 1 ns

* chopper
Nchopp chop_n chop vdd vdd pmos_lvt nfin=1 $ 1 fin: static
Nchopn chop_n chop vss vss nmos_lvt nfin=1 $ 1 fin: static
Nstraightpn avg_out chop_n plus vss nmos_lvt nfin=2 $ 2 fins: settles within a clock cycle on the averages
Nstraightpp avg_out chop plus vdd pmos_lvt nfin=2
Nstraightmn avg_outb chop_n minus vss nmos_lvt nfin=2
Nstraightmp avg_outb chop minus vdd pmos_lvt nfin=2
Ncrosspn avg_outb chop plus vss nmos_lvt nfin=2
Ncrosspp avg_outb chop_n plus vdd pmos_lvt nfin=2
Ncrossmn avg_out chop minus vss nmos_lvt nfin=2
Ncrossmp avg_out chop_n minus vdd pmos_lvt nfin=2

* clocked comparator, reset while clk is low
Ntail tail clk vss vss nmos_lvt nfin=4
Ninplus stack_plus plus tail vss nmos_lvt nfin=8 $ 8 fins: offset sigma near 10 mV before chopping
Ninminus stack_minus minus tail vss nmos_lvt nfin=8 $ 8 fins: offset sigma near 10 mV before chopping
Nlatchplus low_plus low_minus stack_plus vss nmos_lvt nfin=4
Nlatchminus low_minus low_plus stack_minus vss nmos_lvt nfin=4
Nloadplus low_plus low_minus vdd vdd pmos_lvt nfin=4
Nloadminus low_minus low_plus vdd vdd pmos_lvt nfin=4
Nresetplus low_plus clk vdd vdd pmos_lvt nfin=2
Nresetminus low_minus clk vdd vdd pmos_lvt nfin=2
Nresetstackplus stack_plus clk vdd vdd pmos_lvt nfin=1
Nresetstackminus stack_minus clk vdd vdd pmos_lvt nfin=1

* set-reset latch that holds the decision over the reset phase
* sign is high when the average of out is above that of outb with chop low.
* Each NAND's stack node goes to vdd through a 1-fin device on the lower
* input, so it has a DC path while both inputs are low.
Nsetp1 sign low_plus vdd vdd pmos_lvt nfin=1
Nsetp2 sign sign_n vdd vdd pmos_lvt nfin=1
Nsetn1 sign low_plus set_stack vss nmos_lvt nfin=1
Nsetn2 set_stack sign_n vss vss nmos_lvt nfin=1
Nsethold set_stack sign_n vdd vdd pmos_lvt nfin=1
Nresetp1 sign_n low_minus vdd vdd pmos_lvt nfin=1
Nresetp2 sign_n sign vdd vdd pmos_lvt nfin=1
Nresetn1 sign_n low_minus reset_stack vss nmos_lvt nfin=1
Nresetn2 reset_stack sign vss vss nmos_lvt nfin=1
Nresethold reset_stack sign vdd vdd pmos_lvt nfin=1

* wire loads
Cw1 avg_out1 vss {wire}
Cw2 avg_out vss {wire}
Cw3 avg_outb1 vss {wire}
Cw4 avg_outb vss {wire}
Cw5 chop_n vss {wire}
Cw6 plus vss {wire}
Cw7 minus vss {wire}
Cw8 tail vss {wire}
Cw9 stack_plus vss {wire}
Cw10 stack_minus vss {wire}
Cw11 low_plus vss {wire}
Cw12 low_minus vss {wire}
Cw13 set_stack vss {wire}
Cw14 reset_stack vss {wire}
Cw15 sign_n vss {wire}
Cw16 sign vss {wire}
.ends duty_det
