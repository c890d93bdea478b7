* Behavioural window monitor stand-in
.subckt vctrl_mon vdd vss vctrl clk vlo vhi low high
Rlow low vss 1k
Rhigh high vss 1k
.ends vctrl_mon
