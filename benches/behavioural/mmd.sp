* Behavioural divider stand-in, output held low
.subckt mmd vdd vss clk rst ratio0 ratio1 ratio2 ratio3 ratio4 out
Rout out vss 1k
.ends mmd
