* Behavioural helper pump stand-in, disabled
.subckt fll_pump vdd vss up dn en acquire band0 band1 band2 band3 band4 band5 ibias vctrl escape
Rescape escape vss 1k
.ends fll_pump
