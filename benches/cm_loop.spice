* cm_loop: common-mode loop gain, CT path active, SC path in hold
.include benches/bias_feed.spice

* REFERENCES
xfeed1 vdda 0 pd ib_ota1 ib_cm1 bias_feed
xfeed2 vdda 0 pd ib_ota2 ib_cm2 bias_feed

.include benches/cm_loop_body.spice
.end
