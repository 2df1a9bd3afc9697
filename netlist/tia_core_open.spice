* The testbenches break the TIA loop at the OTA inputs and the common-mode loop at the OTA
* outputs, so the OTA pins and cmc_sc are brought out here; tia_core ties them back.
.subckt tia_core_open vdda vssa pd inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm

* AMPLIFIER AND CMFB
x1 vdda vssa pd ota_inp ota_inn ota_outp ota_outn cmc_sc cmc_ct vbn ib_ota ota
x2 vdda vssa pd outp outn vref cmc_ct ib_cm cmrst cmfb_ct
x3 vdda vssa pd outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst cmfb_sc

* FEEDBACK, INP TO OUTN
xr1 inp fp1 vssa rppd w={tia_rf_w} l={tia_rf_l}   ; 100 kohm in four segments
xr2 fp1 fp2 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr3 fp2 fp3 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr4 fp3 outn vssa rppd w={tia_rf_w} l={tia_rf_l}
xc1 inp outn cap_cmim w={tia_cf_w} l={tia_cf_l}   ; sets the TIA phase margin

* FEEDBACK, INN TO OUTP
xr5 inn fn1 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr6 fn1 fn2 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr7 fn2 fn3 vssa rppd w={tia_rf_w} l={tia_rf_l}
xr8 fn3 outp vssa rppd w={tia_rf_w} l={tia_rf_l}
xc2 inn outp cap_cmim w={tia_cf_w} l={tia_cf_l}

* INPUT RESET
* The inputs are held at vref with the outputs while rst is high. Without this, the tail
* node rising at pd release drags both inputs up through the pair's gate capacitance, and
* the input common mode then takes Rf times that capacitance (about 200 ns) to return.
xg1 rstb cmrst pd vdda vssa sg13g2_nor2_1
xg2 rst rstb vdda vssa sg13g2_inv_1
xs1n inp rst vref vssa sg13_lv_nmos w={tia_rstn_w} l={tia_rstn_l} ng={tia_rstn_ng} as={tia_rstn_a} ad={tia_rstn_a} ps={tia_rstn_p} pd={tia_rstn_p}   ; a few kohm against 2 pF of input
xs1p inp rstb vref vdda sg13_lv_pmos w={tia_rstp_w} l={tia_rstp_l} ng={tia_rstp_ng} as={tia_rstp_a} ad={tia_rstp_a} ps={tia_rstp_p} pd={tia_rstp_p}
xs2n inn rst vref vssa sg13_lv_nmos w={tia_rstn_w} l={tia_rstn_l} ng={tia_rstn_ng} as={tia_rstn_a} ad={tia_rstn_a} ps={tia_rstn_p} pd={tia_rstn_p}
xs2p inn rstb vref vdda sg13_lv_pmos w={tia_rstp_w} l={tia_rstp_l} ng={tia_rstp_ng} as={tia_rstp_a} ad={tia_rstp_a} ps={tia_rstp_p} pd={tia_rstp_p}
.ends tia_core_open
