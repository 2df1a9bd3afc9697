* bias block as the core benches' reference: ib_ota and ib_cm out, the other outputs on block stand-ins
.subckt bias_feed vdda vssa pd ib_ota ib_cm
xbias vdda vssa pd ib_ota ib_cm ib_rect ib_thr bias
xrect ib_rect ib_rect vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr ib_thr ib_thr vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_feed
