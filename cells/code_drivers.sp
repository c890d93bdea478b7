* Logic output drivers
.subckt code_drivers vdd vss ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n quad0_n quad1_n pi0_n pi1_n pi2_n dtc0_n dtc1_n dtc2_n dtc3_n dtc4_n dtc5_n div_rst_n chop_n
+ ratio0 ratio1 ratio2 ratio3 ratio4 quad0 quad1 pi0 pi1 pi2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 div_rst chop

* inverters
Nratio0n ratio0 ratio0_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio0p ratio0 ratio0_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio1n ratio1 ratio1_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio1p ratio1 ratio1_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio2n ratio2 ratio2_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio2p ratio2 ratio2_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio3n ratio3 ratio3_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio3p ratio3 ratio3_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio4n ratio4 ratio4_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nratio4p ratio4 ratio4_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nquad0n quad0 quad0_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nquad0p quad0 quad0_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nquad1n quad1 quad1_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nquad1p quad1 quad1_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi0n pi0 pi0_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi0p pi0 pi0_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi1n pi1 pi1_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi1p pi1 pi1_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi2n pi2 pi2_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Npi2p pi2 pi2_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc0n dtc0 dtc0_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc0p dtc0 dtc0_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc1n dtc1 dtc1_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc1p dtc1 dtc1_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc2n dtc2 dtc2_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc2p dtc2 dtc2_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc3n dtc3 dtc3_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc3p dtc3 dtc3_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc4n dtc4 dtc4_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc4p dtc4 dtc4_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc5n dtc5 dtc5_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndtc5p dtc5 dtc5_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndiv_rstn div_rst div_rst_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Ndiv_rstp div_rst div_rst_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nchopn chop chop_n vss vss nmos_lvt nfin=3 $ 3 fins: drive of a synthesised output
Nchopp chop chop_n vdd vdd pmos_lvt nfin=3 $ 3 fins: drive of a synthesised output

* wire loads
Cw_ratio0_n ratio0_n vss {wire}
Cw_ratio0 ratio0 vss {wire}
Cw_ratio1_n ratio1_n vss {wire}
Cw_ratio1 ratio1 vss {wire}
Cw_ratio2_n ratio2_n vss {wire}
Cw_ratio2 ratio2 vss {wire}
Cw_ratio3_n ratio3_n vss {wire}
Cw_ratio3 ratio3 vss {wire}
Cw_ratio4_n ratio4_n vss {wire}
Cw_ratio4 ratio4 vss {wire}
Cw_quad0_n quad0_n vss {wire}
Cw_quad0 quad0 vss {wire}
Cw_quad1_n quad1_n vss {wire}
Cw_quad1 quad1 vss {wire}
Cw_pi0_n pi0_n vss {wire}
Cw_pi0 pi0 vss {wire}
Cw_pi1_n pi1_n vss {wire}
Cw_pi1 pi1 vss {wire}
Cw_pi2_n pi2_n vss {wire}
Cw_pi2 pi2 vss {wire}
Cw_dtc0_n dtc0_n vss {wire}
Cw_dtc0 dtc0 vss {wire}
Cw_dtc1_n dtc1_n vss {wire}
Cw_dtc1 dtc1 vss {wire}
Cw_dtc2_n dtc2_n vss {wire}
Cw_dtc2 dtc2 vss {wire}
Cw_dtc3_n dtc3_n vss {wire}
Cw_dtc3 dtc3 vss {wire}
Cw_dtc4_n dtc4_n vss {wire}
Cw_dtc4 dtc4 vss {wire}
Cw_dtc5_n dtc5_n vss {wire}
Cw_dtc5 dtc5 vss {wire}
Cw_div_rst_n div_rst_n vss {wire}
Cw_div_rst div_rst vss {wire}
Cw_chop_n chop_n vss {wire}
Cw_chop chop vss {wire}
.ends code_drivers
