* Loop filter with preset
.subckt loop_filter vdd vss vctrl preset vpreset

* filter
R1 vctrl zero {10k*rscale}
C1 zero vss {29p*cscale}
C2 vctrl vss {1p*cscale}

* preset switches
* vpreset must lie inside the vctrl window, so the off gates sit 0.2 V or more beyond
* their sources and leak only tens of pA.
Ninvn presetb preset vss vss nmos_lvt nfin=1
Ninvp presetb preset vdd vdd pmos_lvt nfin=1
Nctrln vctrl preset vpreset vss nmos_lvt nfin=2 $ 2 fins: settles 1 pF in a few ns
Nctrlp vctrl presetb vpreset vdd pmos_lvt nfin=2 $ 2 fins: settles 1 pF in a few ns
Nzeron zero preset vpreset vss nmos_lvt nfin=4 $ 4 fins: settles 29 pF within 100 ns
Nzerop zero presetb vpreset vdd pmos_lvt nfin=4 $ 4 fins: settles 29 pF within 100 ns

* wire loads
Cw1 presetb vss {wire}
Cw2 zero vss {wire}
Cw3 vctrl vss {wire}
.ends loop_filter
