* Multi-modulus divider, 10 to 20

* 2/3 cell
* State (y1, y2) runs (1,0) (0,1) and back, with (0,0) inserted once when
* mi and p are both high. y1 clocks the next cell and y2 gates the mod chain.
.subckt mmd_cell vdd vss ck rst mi p y1 y2 mo

* swallow flop, y1 <= not (y1 or (y2 and mi and p))
* The clocked device sits next to a1 so that the stack above it cannot
* share charge into a1 when y1 falls while ck is high.
Np1 n1 y1 vdd vdd pmos_lvt nfin=1
Np2 n2 y2 n1 vdd pmos_lvt nfin=1
Np3 n2 mi n1 vdd pmos_lvt nfin=1
Np4 n2 p n1 vdd pmos_lvt nfin=1
Np5 a1 ck n2 vdd pmos_lvt nfin=1
Nn1 a1 y1 vss vss nmos_lvt nfin=1
Nn2 a1 p n3 vss nmos_lvt nfin=1
Nn3 n3 mi n4 vss nmos_lvt nfin=1
Nn4 n4 y2 vss vss nmos_lvt nfin=1
Np6 b1 ck vdd vdd pmos_lvt nfin=1
Nn5 b1 a1 n5 vss nmos_lvt nfin=1
Nn6 n5 ck vss vss nmos_lvt nfin=1
* 2 fins: y1 also clocks the next cell
Np7 y1 b1 vdd vdd pmos_lvt nfin=2
Nn7 y1 ck n6 vss nmos_lvt nfin=2
Nn8 n6 b1 vss vss nmos_lvt nfin=2
Nn9 y1 rst vss vss nmos_lvt nfin=1

* delay flop, y2 <= y1
Np8 y1b y1 vdd vdd pmos_lvt nfin=1
Nn10 y1b y1 vss vss nmos_lvt nfin=1
Np9 n7 y1b vdd vdd pmos_lvt nfin=1
Np10 a2 ck n7 vdd pmos_lvt nfin=1
Nn11 a2 y1b vss vss nmos_lvt nfin=1
Np11 b2 ck vdd vdd pmos_lvt nfin=1
Nn12 b2 a2 n8 vss nmos_lvt nfin=1
Nn13 n8 ck vss vss nmos_lvt nfin=1
Np12 y2 b2 vdd vdd pmos_lvt nfin=1
Nn14 y2 ck n9 vss nmos_lvt nfin=1
Nn15 n9 b2 vss vss nmos_lvt nfin=1
Nn16 y2 rst vss vss nmos_lvt nfin=1

* mod out
Np13 mob y2 vdd vdd pmos_lvt nfin=1
Np14 mob mi vdd vdd pmos_lvt nfin=1
Nn17 mob y2 n10 vss nmos_lvt nfin=1
Nn18 n10 mi vss vss nmos_lvt nfin=1
* 2 fins: the first cell's mo is the divider output
Np15 mo mob vdd vdd pmos_lvt nfin=2
Nn19 mo mob vss vss nmos_lvt nfin=2

* wire loads
C1 n1 vss {wire}
C2 n2 vss {wire}
C3 a1 vss {wire}
C4 n3 vss {wire}
C5 n4 vss {wire}
C6 b1 vss {wire}
C7 n5 vss {wire}
C8 y1 vss {wire}
C9 n6 vss {wire}
C10 y1b vss {wire}
C11 n7 vss {wire}
C12 a2 vss {wire}
C13 b2 vss {wire}
C14 n8 vss {wire}
C15 y2 vss {wire}
C16 n9 vss {wire}
C17 mob vss {wire}
C18 n10 vss {wire}
C19 mo vss {wire}
.ends mmd_cell

* Last stage, a divide-by-2 held at y3 = 0 while ratio4 is low
.subckt mmd_last vdd vss ck rst en y3
Np1 n1 y3 vdd vdd pmos_lvt nfin=1
Np2 a ck n1 vdd pmos_lvt nfin=1
Nn1 a y3 vss vss nmos_lvt nfin=1
Np3 b ck vdd vdd pmos_lvt nfin=1
Nn2 b a n2 vss nmos_lvt nfin=1
Nn3 n2 en n3 vss nmos_lvt nfin=1
Nn4 n3 ck vss vss nmos_lvt nfin=1
Np4 y3 b vdd vdd pmos_lvt nfin=1
Nn5 y3 ck n4 vss nmos_lvt nfin=1
Nn6 n4 b vss vss nmos_lvt nfin=1
Nn7 y3 rst vss vss nmos_lvt nfin=1
C1 n1 vss {wire}
C2 a vss {wire}
C3 b vss {wire}
C4 n2 vss {wire}
C5 n3 vss {wire}
C6 y3 vss {wire}
C7 n4 vss {wire}
.ends mmd_last

.subckt mmd vdd vss clk rst ratio0 ratio1 ratio2 ratio3 ratio4 out

* input buffer, clock held low in reset
* 1 fin each: input load of a 2-fin inverter
Np1 clkb clk vdd vdd pmos_lvt nfin=1
Nn1 clkb clk vss vss nmos_lvt nfin=1
* 2 fins: drives eight clock gates of the first cell
Np2 n1 rst vdd vdd pmos_lvt nfin=2
Np3 ck0 clkb n1 vdd pmos_lvt nfin=2
Nn2 ck0 clkb vss vss nmos_lvt nfin=2
Nn3 ck0 rst vss vss nmos_lvt nfin=1

* 2/3 chain
Xc0 vdd vss ck0 rst mi0 ratio0 ck1 y20 out mmd_cell
Xc1 vdd vss ck1 rst mi1 ratio1 ck2 y21 mi0 mmd_cell
Xc2 vdd vss ck2 rst mi2 ratio2 ck3 y22 mi1 mmd_cell

* range extension
* ratio3 is not read: ratio4 low selects 8 to 15 and ratio4 high 16 to 23.
Xc3 vdd vss ck3 rst r4 y3 mmd_last
Np4 mi2 y3 vdd vdd pmos_lvt nfin=1
Nn4 mi2 y3 vss vss nmos_lvt nfin=1

* ratio4 latch, open while out is high or in reset
* ratio4 acts at a single edge late in the cycle, so it is taken from the
* previous out pulse to keep the cycle in progress whole.
Np5 n2 out vdd vdd pmos_lvt nfin=1
Np6 enb rst n2 vdd pmos_lvt nfin=1
Nn5 enb out vss vss nmos_lvt nfin=1
Nn6 enb rst vss vss nmos_lvt nfin=1
Np7 en enb vdd vdd pmos_lvt nfin=1
Nn7 en enb vss vss nmos_lvt nfin=1
Nn8 ratio4 en r4 vss nmos_lvt nfin=1
Np8 ratio4 enb r4 vdd pmos_lvt nfin=1
Np9 r4b r4 vdd vdd pmos_lvt nfin=1
Nn9 r4b r4 vss vss nmos_lvt nfin=1
Np10 n3 r4b vdd vdd pmos_lvt nfin=1
Np11 r4 en n3 vdd pmos_lvt nfin=1
Nn10 r4 enb n4 vss nmos_lvt nfin=1
Nn11 n4 r4b vss vss nmos_lvt nfin=1

* wire loads
C1 clkb vss {wire}
C2 n1 vss {wire}
C3 ck0 vss {wire}
C4 mi2 vss {wire}
C5 n2 vss {wire}
C6 enb vss {wire}
C7 en vss {wire}
C8 r4 vss {wire}
C9 r4b vss {wire}
C10 n3 vss {wire}
C11 n4 vss {wire}
.ends mmd
