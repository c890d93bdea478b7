* Clocked Vctrl window monitor

* StrongARM comparator and NAND latch, q high when inp is above inn
.subckt vctrl_mon_cmp vdd vss clk inp inn q
Nt tail clk vss vss nmos_lvt nfin=2
Ni1 d1 inp tail vss nmos_lvt nfin=2
Ni2 d2 inn tail vss nmos_lvt nfin=2
Nc1 o1 o2 d1 vss nmos_lvt nfin=1
Nc2 o2 o1 d2 vss nmos_lvt nfin=1
Npc1 o1 o2 vdd vdd pmos_lvt nfin=1
Npc2 o2 o1 vdd vdd pmos_lvt nfin=1
Nr1 o1 clk vdd vdd pmos_lvt nfin=1
Nr2 o2 clk vdd vdd pmos_lvt nfin=1
Nr3 d1 clk vdd vdd pmos_lvt nfin=1
Nr4 d2 clk vdd vdd pmos_lvt nfin=1

* hold the decision while o1 and o2 precharge
Np1 q o1 vdd vdd pmos_lvt nfin=1
Np2 q qb vdd vdd pmos_lvt nfin=1
Nn1 q o1 n1 vss nmos_lvt nfin=1
Nn2 n1 qb vss vss nmos_lvt nfin=1
Np3 qb o2 vdd vdd pmos_lvt nfin=1
Np4 qb q vdd vdd pmos_lvt nfin=1
Nn3 qb o2 n2 vss nmos_lvt nfin=1
Nn4 n2 q vss vss nmos_lvt nfin=1
Np5 n1 qb vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node
Np6 n2 q vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds the stack node

C1 tail vss {wire}
C2 d1 vss {wire}
C3 d2 vss {wire}
C4 o1 vss {wire}
C5 o2 vss {wire}
C6 qb vss {wire}
C7 n1 vss {wire}
C8 n2 vss {wire}
C9 q vss {wire}
.ends vctrl_mon_cmp

.subckt vctrl_mon vdd vss vctrl clk vlo vhi low high
Xhi vdd vss clk vctrl vhi high vctrl_mon_cmp
Xlo vdd vss clk vlo vctrl low vctrl_mon_cmp
.ends vctrl_mon
