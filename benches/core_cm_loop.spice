* core_cm_loop: common-mode loop gain of the drawn core alone, CT path active, SC path in hold
* bias block outputs per corner, picked from vdd because the deck is not told its corner
.param iref_ota={vdd < 1.14 ? 4.45u : (vdd > 1.26 ? 5.99u : 5.05u)}
.param iref_cm={vdd < 1.14 ? 4.45u : (vdd > 1.26 ? 5.99u : 5.05u)}

* REFERENCES
* bench sources stand in for the bias block and sink each reference out of its pin
iota1 ib_ota1 0 {iref_ota}
icm1 ib_cm1 0 {iref_cm}
iota2 ib_ota2 0 {iref_ota}
icm2 ib_cm2 0 {iref_cm}

.include benches/cm_loop_body.spice
.end
