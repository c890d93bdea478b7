* Logic output drivers
.subckt code_drivers vdd vss ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n quad0_n quad1_n pi0_n pi1_n pi2_n dtc0_n dtc1_n dtc2_n dtc3_n dtc4_n dtc5_n div_rst_n chop_n
+ ratio0 ratio1 ratio2 ratio3 ratio4 quad0 quad1 pi0 pi1 pi2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 div_rst chop

* kit inverters, as the synthesised logic drives its outputs
xratio0 vss vdd ratio0_n ratio0 INVx1_ASAP7_75t_L
xratio1 vss vdd ratio1_n ratio1 INVx1_ASAP7_75t_L
xratio2 vss vdd ratio2_n ratio2 INVx1_ASAP7_75t_L
xratio3 vss vdd ratio3_n ratio3 INVx1_ASAP7_75t_L
xratio4 vss vdd ratio4_n ratio4 INVx1_ASAP7_75t_L
xquad0 vss vdd quad0_n quad0 INVx1_ASAP7_75t_L
xquad1 vss vdd quad1_n quad1 INVx1_ASAP7_75t_L
xpi0 vss vdd pi0_n pi0 INVx1_ASAP7_75t_L
xpi1 vss vdd pi1_n pi1 INVx1_ASAP7_75t_L
xpi2 vss vdd pi2_n pi2 INVx1_ASAP7_75t_L
xdtc0 vss vdd dtc0_n dtc0 INVx1_ASAP7_75t_L
xdtc1 vss vdd dtc1_n dtc1 INVx1_ASAP7_75t_L
xdtc2 vss vdd dtc2_n dtc2 INVx1_ASAP7_75t_L
xdtc3 vss vdd dtc3_n dtc3 INVx1_ASAP7_75t_L
xdtc4 vss vdd dtc4_n dtc4 INVx1_ASAP7_75t_L
xdtc5 vss vdd dtc5_n dtc5 INVx1_ASAP7_75t_L
xdiv_rst vss vdd div_rst_n div_rst INVx1_ASAP7_75t_L
xchop vss vdd chop_n chop INVx1_ASAP7_75t_L

* wire loads
Cw_ratio0 ratio0 vss {wire}
Cw_ratio1 ratio1 vss {wire}
Cw_ratio2 ratio2 vss {wire}
Cw_ratio3 ratio3 vss {wire}
Cw_ratio4 ratio4 vss {wire}
Cw_quad0 quad0 vss {wire}
Cw_quad1 quad1 vss {wire}
Cw_pi0 pi0 vss {wire}
Cw_pi1 pi1 vss {wire}
Cw_pi2 pi2 vss {wire}
Cw_dtc0 dtc0 vss {wire}
Cw_dtc1 dtc1 vss {wire}
Cw_dtc2 dtc2 vss {wire}
Cw_dtc3 dtc3 vss {wire}
Cw_dtc4 dtc4 vss {wire}
Cw_dtc5 dtc5 vss {wire}
Cw_div_rst div_rst vss {wire}
Cw_chop chop vss {wire}
.ends code_drivers
