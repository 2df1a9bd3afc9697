.subckt cmfb_sc vdda vssa pd outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst

* SAMPLING, OUTP SIDE
xs1pn ap phi1 vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}   ; complementary pair
xs1pp ap phi1b vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs2pn bp phi1 vbn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs2pp bp phi1b vbn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs3pn ap phi2 outp vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs3pp ap phi2b outp vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs4pn bp phi2 cmc_sc vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs4pp bp phi2b cmc_sc vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
* The SC path returns whatever charge a period leaves on cmc_sc (the SC sinks' gate leakage, the
* switches' charge) through the two Cs, at an output common-mode error of that charge over 2 Cs.
xcsp ap bp cap_cmim w={cmsc_cs_w} l={cmsc_cs_l}   ; 15 fF holds that error to about 2 mV at fast, 85 C, and loads each output with 1.3 Mohm at 50 MHz
xchp outp cmc_sc cap_cmim w={cmsc_ch_w} l={cmsc_ch_l}

* SAMPLING, OUTN SIDE
xs1nn an phi1 vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs1np an phi1b vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs2nn bn phi1 vbn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs2np bn phi1b vbn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs3nn an phi2 outn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs3np an phi2b outn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xs4nn bn phi2 cmc_sc vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xs4np bn phi2b cmc_sc vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xcsn an bn cap_cmim w={cmsc_cs_w} l={cmsc_cs_l}
xchn outn cmc_sc cap_cmim w={cmsc_ch_w} l={cmsc_ch_l}

* RESET
* While rst is high both plates of every capacitor sit at the nominal level shift: the output
* side at vref and the cmc side at vbn. The outputs themselves are held at vref meanwhile.
xg1 rstb cmrst pd vdda vssa sg13g2_nor2_1
xg2 rst rstb vdda vssa sg13g2_inv_1
xr1pn ap rst vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr1pp ap rstb vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr2pn bp rst vbn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr2pp bp rstb vbn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr3pn outp rst vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr3pp outp rstb vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr1nn an rst vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr1np an rstb vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr2nn bn rst vbn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr2np bn rstb vbn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr3nn outn rst vref vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr3np outn rstb vref vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}
xr4n cmc_sc rst vbn vssa sg13_lv_nmos w={cmsc_tgn_w} l={cmsc_tgn_l} ng={cmsc_tgn_ng} as={cmsc_tgn_a} ad={cmsc_tgn_a} ps={cmsc_tgn_p} pd={cmsc_tgn_p}
xr4p cmc_sc rstb vbn vdda sg13_lv_pmos w={cmsc_tgp_w} l={cmsc_tgp_l} ng={cmsc_tgp_ng} as={cmsc_tgp_a} ad={cmsc_tgp_a} ps={cmsc_tgp_p} pd={cmsc_tgp_p}

.ends cmfb_sc
