.subckt tia_core vdda vssa pd inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm
x1 vdda vssa pd inp inn outp outn inp inn outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core_open
.ends tia_core
