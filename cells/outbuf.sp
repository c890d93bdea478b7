* Output clock buffer with duty corrector

.subckt outbuf vdd vss in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 out

* taper into the clock load, nine stages, so out is in inverted
Np1 n1 in vdd vdd pmos_lvt nfin=1 $ 1 fin: input load of a 2-fin inverter
Nn1 n1 in vss vss nmos_lvt nfin=1 $ 1 fin: input load of a 2-fin inverter
Np2 n2 n1 vdd vdd pmos_lvt nfin=4
Nn2 n2 n1 vss vss nmos_lvt nfin=4
Np3 n3 n2 vdd vdd pmos_lvt nfin=24 $ 24 fins: each loaded node keeps its edges well inside a half period at ss
Nn3 n3 n2 vss vss nmos_lvt nfin=24 $ 24 fins: each loaded node keeps its edges well inside a half period at ss
Np4 n4 n3 vdd vdd pmos_lvt nfin=24
Nn4 n4 n3 vss vss nmos_lvt nfin=24
Np5 n5 n4 vdd vdd pmos_lvt nfin=24
Nn5 n5 n4 vss vss nmos_lvt nfin=24
Np6 n6 n5 vdd vdd pmos_lvt nfin=24
Nn6 n6 n5 vss vss nmos_lvt nfin=24
Np7 n7 n6 vdd vdd pmos_lvt nfin=24 $ 24 fins: n6 carries the same load as n4
Nn7 n7 n6 vss vss nmos_lvt nfin=24 $ 24 fins: n6 carries the same load as n4
Np8 n8 n7 vdd vdd pmos_lvt nfin=40
Nn8 n8 n7 vss vss nmos_lvt nfin=40
Npout out n8 vdd vdd pmos_lvt nfin=100 $ 100 fins: 100 fF edges under 40 ps at ss
Nnout out n8 vss vss nmos_lvt nfin=100 $ 100 fins: 100 fF edges under 40 ps at ss

* wire loads
Cwire_n1 n1 vss {wire}
Cwire_n2 n2 vss {wire}
Cwire_n3 n3 vss {wire}
Cwire_n4 n4 vss {wire}
Cwire_n5 n5 vss {wire}
Cwire_n6 n6 vss {wire}
Cwire_n7 n7 vss {wire}
Cwire_n8 n8 vss {wire}
Cwire_out out vss {wire}

* code complements
Ncodep0 dcc0_n dcc0 vdd vdd pmos_lvt nfin=1
Ncoden0 dcc0_n dcc0 vss vss nmos_lvt nfin=1
Cwire_dcc0_n dcc0_n vss {wire}
Ncodep1 dcc1_n dcc1 vdd vdd pmos_lvt nfin=1
Ncoden1 dcc1_n dcc1 vss vss nmos_lvt nfin=1
Cwire_dcc1_n dcc1_n vss {wire}
Ncodep2 dcc2_n dcc2 vdd vdd pmos_lvt nfin=1
Ncoden2 dcc2_n dcc2 vss vss nmos_lvt nfin=1
Cwire_dcc2_n dcc2_n vss {wire}
Ncodep3 dcc3_n dcc3 vdd vdd pmos_lvt nfin=1
Ncoden3 dcc3_n dcc3 vss vss nmos_lvt nfin=1
Cwire_dcc3_n dcc3_n vss {wire}
Ncodep4 dcc4_n dcc4 vdd vdd pmos_lvt nfin=1
Ncoden4 dcc4_n dcc4 vss vss nmos_lvt nfin=1
Cwire_dcc4_n dcc4_n vss {wire}
Ncodep5 dcc5_n dcc5 vdd vdd pmos_lvt nfin=1
Ncoden5 dcc5_n dcc5 vss vss nmos_lvt nfin=1
Cwire_dcc5_n dcc5_n vss {wire}
Ncodep6 dcc6_n dcc6 vdd vdd pmos_lvt nfin=1
Ncoden6 dcc6_n dcc6 vss vss nmos_lvt nfin=1
Cwire_dcc6_n dcc6_n vss {wire}

* switched edge loads
* Each bit puts its load on n4 and n6 while it is high and on n3 and n5
* while it is low, so the total load stays the same and the middle code
* balances the two sides. An nMOS switch passes a rising node only up to
* about vdd - vt, so its plate loads the rising edge of its node far more
* than the falling one. A late rise on n4 or n6 delays the fall of out,
* and a late rise on n3 or n5 delays its rise, so a higher code gives a
* higher duty. The load is spread over four nodes because a single node
* slow enough for the whole range lost the narrow half of a 40 % input
* at ss.
* The plates are pMOS gates rather than ideal capacitors, because the
* passive spread (cscale 0.8 at ff, 1.2 at ss) on top of the devices' own
* made the step at ss more than three times the step at ff, where the
* gates track the drive and keep the ratio near 1.5. A switch that rises
* by vdd - vt keeps its pMOS plate in inversion over its whole swing.
* The rising side has 7 fins of plate a unit and the falling side 4,
* because the same load moves the duty less on n4 and n6 than on n3 and n5.
* Each plate goes to vss through a resistor of about 10 ns against its
* gate, because an open switch alone would leave it floating.
Nswitch_risea0 n4 dcc0 risea0 vss nmos_lvt nfin=1 $ 1 fin: scaled with its plate
Nplate_risea0 vdd risea0 vdd vdd pmos_lvt nfin=7 $ 7 fins: bit 0, 7 fins a unit
Rhold_risea0 risea0 vss {7.143e+07*rscale}
Cwire_risea0 risea0 vss {wire}
Nswitch_riseb0 n6 dcc0 riseb0 vss nmos_lvt nfin=1 $ 1 fin: scaled with its plate
Nplate_riseb0 vdd riseb0 vdd vdd pmos_lvt nfin=7 $ 7 fins: bit 0, 7 fins a unit
Rhold_riseb0 riseb0 vss {7.143e+07*rscale}
Cwire_riseb0 riseb0 vss {wire}
Nswitch_falla0 n3 dcc0_n falla0 vss nmos_lvt nfin=1 $ 1 fin: scaled with its plate
Nplate_falla0 vdd falla0 vdd vdd pmos_lvt nfin=4 $ 4 fins: bit 0, 4 fins a unit
Rhold_falla0 falla0 vss {1.25e+08*rscale}
Cwire_falla0 falla0 vss {wire}
Nswitch_fallb0 n5 dcc0_n fallb0 vss nmos_lvt nfin=1 $ 1 fin: scaled with its plate
Nplate_fallb0 vdd fallb0 vdd vdd pmos_lvt nfin=4 $ 4 fins: bit 0, 4 fins a unit
Rhold_fallb0 fallb0 vss {1.25e+08*rscale}
Cwire_fallb0 fallb0 vss {wire}
Nswitch_risea1 n4 dcc1 risea1 vss nmos_lvt nfin=2 $ 2 fins: scaled with its plate
Nplate_risea1 vdd risea1 vdd vdd pmos_lvt nfin=14 $ 14 fins: bit 1, 7 fins a unit
Rhold_risea1 risea1 vss {3.571e+07*rscale}
Cwire_risea1 risea1 vss {wire}
Nswitch_riseb1 n6 dcc1 riseb1 vss nmos_lvt nfin=2 $ 2 fins: scaled with its plate
Nplate_riseb1 vdd riseb1 vdd vdd pmos_lvt nfin=14 $ 14 fins: bit 1, 7 fins a unit
Rhold_riseb1 riseb1 vss {3.571e+07*rscale}
Cwire_riseb1 riseb1 vss {wire}
Nswitch_falla1 n3 dcc1_n falla1 vss nmos_lvt nfin=2 $ 2 fins: scaled with its plate
Nplate_falla1 vdd falla1 vdd vdd pmos_lvt nfin=8 $ 8 fins: bit 1, 4 fins a unit
Rhold_falla1 falla1 vss {6.25e+07*rscale}
Cwire_falla1 falla1 vss {wire}
Nswitch_fallb1 n5 dcc1_n fallb1 vss nmos_lvt nfin=2 $ 2 fins: scaled with its plate
Nplate_fallb1 vdd fallb1 vdd vdd pmos_lvt nfin=8 $ 8 fins: bit 1, 4 fins a unit
Rhold_fallb1 fallb1 vss {6.25e+07*rscale}
Cwire_fallb1 fallb1 vss {wire}
Nswitch_risea2 n4 dcc2 risea2 vss nmos_lvt nfin=4 $ 4 fins: scaled with its plate
Nplate_risea2 vdd risea2 vdd vdd pmos_lvt nfin=28 $ 28 fins: bit 2, 7 fins a unit
Rhold_risea2 risea2 vss {1.786e+07*rscale}
Cwire_risea2 risea2 vss {wire}
Nswitch_riseb2 n6 dcc2 riseb2 vss nmos_lvt nfin=4 $ 4 fins: scaled with its plate
Nplate_riseb2 vdd riseb2 vdd vdd pmos_lvt nfin=28 $ 28 fins: bit 2, 7 fins a unit
Rhold_riseb2 riseb2 vss {1.786e+07*rscale}
Cwire_riseb2 riseb2 vss {wire}
Nswitch_falla2 n3 dcc2_n falla2 vss nmos_lvt nfin=4 $ 4 fins: scaled with its plate
Nplate_falla2 vdd falla2 vdd vdd pmos_lvt nfin=16 $ 16 fins: bit 2, 4 fins a unit
Rhold_falla2 falla2 vss {3.125e+07*rscale}
Cwire_falla2 falla2 vss {wire}
Nswitch_fallb2 n5 dcc2_n fallb2 vss nmos_lvt nfin=4 $ 4 fins: scaled with its plate
Nplate_fallb2 vdd fallb2 vdd vdd pmos_lvt nfin=16 $ 16 fins: bit 2, 4 fins a unit
Rhold_fallb2 fallb2 vss {3.125e+07*rscale}
Cwire_fallb2 fallb2 vss {wire}
Nswitch_risea3 n4 dcc3 risea3 vss nmos_lvt nfin=8 $ 8 fins: scaled with its plate
Nplate_risea3 vdd risea3 vdd vdd pmos_lvt nfin=56 $ 56 fins: bit 3, 7 fins a unit
Rhold_risea3 risea3 vss {8.929e+06*rscale}
Cwire_risea3 risea3 vss {wire}
Nswitch_riseb3 n6 dcc3 riseb3 vss nmos_lvt nfin=8 $ 8 fins: scaled with its plate
Nplate_riseb3 vdd riseb3 vdd vdd pmos_lvt nfin=56 $ 56 fins: bit 3, 7 fins a unit
Rhold_riseb3 riseb3 vss {8.929e+06*rscale}
Cwire_riseb3 riseb3 vss {wire}
Nswitch_falla3 n3 dcc3_n falla3 vss nmos_lvt nfin=8 $ 8 fins: scaled with its plate
Nplate_falla3 vdd falla3 vdd vdd pmos_lvt nfin=32 $ 32 fins: bit 3, 4 fins a unit
Rhold_falla3 falla3 vss {1.562e+07*rscale}
Cwire_falla3 falla3 vss {wire}
Nswitch_fallb3 n5 dcc3_n fallb3 vss nmos_lvt nfin=8 $ 8 fins: scaled with its plate
Nplate_fallb3 vdd fallb3 vdd vdd pmos_lvt nfin=32 $ 32 fins: bit 3, 4 fins a unit
Rhold_fallb3 fallb3 vss {1.562e+07*rscale}
Cwire_fallb3 fallb3 vss {wire}
Nswitch_risea4 n4 dcc4 risea4 vss nmos_lvt nfin=16 $ 16 fins: scaled with its plate
Nplate_risea4 vdd risea4 vdd vdd pmos_lvt nfin=112 $ 112 fins: bit 4, 7 fins a unit
Rhold_risea4 risea4 vss {4.464e+06*rscale}
Cwire_risea4 risea4 vss {wire}
Nswitch_riseb4 n6 dcc4 riseb4 vss nmos_lvt nfin=16 $ 16 fins: scaled with its plate
Nplate_riseb4 vdd riseb4 vdd vdd pmos_lvt nfin=112 $ 112 fins: bit 4, 7 fins a unit
Rhold_riseb4 riseb4 vss {4.464e+06*rscale}
Cwire_riseb4 riseb4 vss {wire}
Nswitch_falla4 n3 dcc4_n falla4 vss nmos_lvt nfin=16 $ 16 fins: scaled with its plate
Nplate_falla4 vdd falla4 vdd vdd pmos_lvt nfin=64 $ 64 fins: bit 4, 4 fins a unit
Rhold_falla4 falla4 vss {7.812e+06*rscale}
Cwire_falla4 falla4 vss {wire}
Nswitch_fallb4 n5 dcc4_n fallb4 vss nmos_lvt nfin=16 $ 16 fins: scaled with its plate
Nplate_fallb4 vdd fallb4 vdd vdd pmos_lvt nfin=64 $ 64 fins: bit 4, 4 fins a unit
Rhold_fallb4 fallb4 vss {7.812e+06*rscale}
Cwire_fallb4 fallb4 vss {wire}
Nswitch_risea5 n4 dcc5 risea5 vss nmos_lvt nfin=32 $ 32 fins: scaled with its plate
Nplate_risea5 vdd risea5 vdd vdd pmos_lvt nfin=224 $ 224 fins: bit 5, 7 fins a unit
Rhold_risea5 risea5 vss {2.232e+06*rscale}
Cwire_risea5 risea5 vss {wire}
Nswitch_riseb5 n6 dcc5 riseb5 vss nmos_lvt nfin=32 $ 32 fins: scaled with its plate
Nplate_riseb5 vdd riseb5 vdd vdd pmos_lvt nfin=224 $ 224 fins: bit 5, 7 fins a unit
Rhold_riseb5 riseb5 vss {2.232e+06*rscale}
Cwire_riseb5 riseb5 vss {wire}
Nswitch_falla5 n3 dcc5_n falla5 vss nmos_lvt nfin=32 $ 32 fins: scaled with its plate
Nplate_falla5 vdd falla5 vdd vdd pmos_lvt nfin=128 $ 128 fins: bit 5, 4 fins a unit
Rhold_falla5 falla5 vss {3.906e+06*rscale}
Cwire_falla5 falla5 vss {wire}
Nswitch_fallb5 n5 dcc5_n fallb5 vss nmos_lvt nfin=32 $ 32 fins: scaled with its plate
Nplate_fallb5 vdd fallb5 vdd vdd pmos_lvt nfin=128 $ 128 fins: bit 5, 4 fins a unit
Rhold_fallb5 fallb5 vss {3.906e+06*rscale}
Cwire_fallb5 fallb5 vss {wire}
Nswitch_risea6 n4 dcc6 risea6 vss nmos_lvt nfin=64 $ 64 fins: scaled with its plate
Nplate_risea6 vdd risea6 vdd vdd pmos_lvt nfin=448 $ 448 fins: bit 6, 7 fins a unit
Rhold_risea6 risea6 vss {1.116e+06*rscale}
Cwire_risea6 risea6 vss {wire}
Nswitch_riseb6 n6 dcc6 riseb6 vss nmos_lvt nfin=64 $ 64 fins: scaled with its plate
Nplate_riseb6 vdd riseb6 vdd vdd pmos_lvt nfin=448 $ 448 fins: bit 6, 7 fins a unit
Rhold_riseb6 riseb6 vss {1.116e+06*rscale}
Cwire_riseb6 riseb6 vss {wire}
Nswitch_falla6 n3 dcc6_n falla6 vss nmos_lvt nfin=64 $ 64 fins: scaled with its plate
Nplate_falla6 vdd falla6 vdd vdd pmos_lvt nfin=256 $ 256 fins: bit 6, 4 fins a unit
Rhold_falla6 falla6 vss {1.953e+06*rscale}
Cwire_falla6 falla6 vss {wire}
Nswitch_fallb6 n5 dcc6_n fallb6 vss nmos_lvt nfin=64 $ 64 fins: scaled with its plate
Nplate_fallb6 vdd fallb6 vdd vdd pmos_lvt nfin=256 $ 256 fins: bit 6, 4 fins a unit
Rhold_fallb6 fallb6 vss {1.953e+06*rscale}
Cwire_fallb6 fallb6 vss {wire}
.ends outbuf
