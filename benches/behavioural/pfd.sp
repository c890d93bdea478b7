* Behavioural detector stand-in, outputs held low
.subckt pfd vdd vss ref div up dn
Rup up vss 1k
Rdn dn vss 1k
.ends pfd
