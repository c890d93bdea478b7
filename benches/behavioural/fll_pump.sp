* Behavioural helper pump stand-in, disabled
.subckt fll_pump vdd vss up dn en ibias vctrl escape
Rescape escape vss 1k
.ends fll_pump
