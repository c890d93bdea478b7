* Constant-gm bias and references
.subckt bias vdd vss en ibias_pump ibias_fll vmid vlo vhi

* constant-gm core
* R1 under Nn1 and its copies sets their ratios, so the outputs carry little of the
* core's threshold mismatch. Rb - R1 with the 8:1 fin ratio sets gm.
R1 r1 vss {130k*rscale}
Nn1 vn vn r1 vss nmos_lvt nfin=16 $ 16 fins: 0.75 uA in weak inversion, 5 mV sigma
Rb rs vss {240k*rscale}
Nn2 vp vn rs vss nmos_lvt nfin=128 $ 128 fins: ratio 8 to Nn1 sets gm*Rb
Rp3 vdd q3 {200k*rscale}
Np3b p3 vp q3 vdd pmos_lvt nfin=8 $ stacked pair: longer channel, less vdd pull
Np3a vp vp p3 vdd pmos_lvt nfin=8 $ stacked pair: longer channel, less vdd pull
Rp4 vdd q4 {200k*rscale}
Np4b p4 vp q4 vdd pmos_lvt nfin=8 $ matches Np3b
Np4a vn vp p4 vdd pmos_lvt nfin=8 $ matches Np3a

* start-up and enable
* The sense device pulls su low once the core runs, so the kick device stays off in
* operation. With en low, su follows en to ground and vp is tied to vdd.
Rsu en su {2Meg*rscale}
Nsense su vn vss vss nmos_lvt nfin=2 $ 2 fins: sinks 0.75 uA, twice the pull-up
Nkick vp su vn vss nmos_lvt nfin=1 $ 1 fin: only has to break the zero-current state
Nen vp en vdd vdd pmos_lvt nfin=1 $ 1 fin: holds the pmos gates off when disabled

* current outputs
Rpump rpump vss {130k*rscale}
Npump ibias_pump vn rpump vss nmos_lvt nfin=16 $ 16 fins: 1:1 copy of Nn1
Rfll rfll vss {12.8k*rscale}
Nfll ibias_fll vn rfll vss nmos_lvt nfin=112 $ 112 fins over 12.8k: 5.2 uA at tt, as in the first cut

* sampler midpoint
* Same 1:1 fin ratio as the interpolator's output inverter, so vmid sits on its threshold.
Nmidn vmid vmid vss vss nmos_lvt nfin=1 $ 1 fin: keeps the standing current near 5 uA
Nmidp vmid vmid vdd vdd pmos_lvt nfin=1 $ 1 fin: same ratio as the 6:6 output buffer
Cmid vmid vss {2p*cscale}

* window ladder
Rtop vdd vhi {100k*rscale}
Rmid vhi vlo {150k*rscale}
Rbot vlo vss {100k*rscale}
Chi vhi vss {0.5p*cscale}
Clo vlo vss {0.5p*cscale}

* wire loads
Cw1 vn vss {wire}
Cw2 vp vss {wire}
Cw3 rs vss {wire}
Cw4 p3 vss {wire}
Cw5 p4 vss {wire}
Cw6 su vss {wire}
Cw7 ibias_pump vss {wire}
Cw8 ibias_fll vss {wire}
Cw9 vmid vss {wire}
Cw10 vlo vss {wire}
Cw11 vhi vss {wire}
Cw12 r1 vss {wire}
Cw13 q3 vss {wire}
Cw14 q4 vss {wire}
Cw15 rpump vss {wire}
Cw16 rfll vss {wire}
.ends bias
