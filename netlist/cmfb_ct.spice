.subckt cmfb_ct vdda vssa pd outp outn vref cmc_ct ib cmrst

* SENSE
* The sense node settles to the true average only with the time constant of half a leg
* and the total sense capacitance (about 1 us). The shunt capacitors carry every faster
* change, so whatever parasitic sits on the sense node becomes a slowly decaying error
* after a common-mode step; keep the gate load of xm1 small for this reason.
xr1 outp sp1 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}   ; 4.4 Mohm a leg in eight segments keeps 2.9 Mohm at fast, 85 C
xr2 sp1 sp2 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr3 sp2 sp3 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr4 sp3 sp4 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr5 sp4 sp5 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr6 sp5 sp6 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr7 sp6 sp7 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr8 sp7 sense vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr9 outn sn1 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr10 sn1 sn2 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr11 sn2 sn3 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr12 sn3 sn4 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr13 sn4 sn5 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr14 sn5 sn6 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr15 sn6 sn7 vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xr16 sn7 sense vssa rhigh w={cmct_sense_w} l={cmct_sense_l}
xc1 outp sense cap_cmim w={cmct_shunt_w} l={cmct_shunt_l}   ; 200 fF, ten times the parasitic load of the sense node
xc2 outn sense cap_cmim w={cmct_shunt_w} l={cmct_shunt_l}

* GM CELL
xm10 ib ib vdda vdda sg13_lv_pmos w={cmct_pdio_w} l={cmct_pdio_l} ng={cmct_pdio_ng} as={cmct_pdio_a} ad={cmct_pdio_a} ps={cmct_pdio_p} pd={cmct_pdio_p}   ; reference diode, gm/ID 14
xm5 tail ib vdda vdda sg13_lv_pmos w={cmct_tail_w} l={cmct_tail_l} ng={cmct_tail_ng} as={cmct_tail_a} ad={cmct_tail_a} ps={cmct_tail_p} pd={cmct_tail_p}   ; 5x, 25 uA
xm1 dio sense tail tail sg13_lv_pmos w={cmct_in_w} l={cmct_in_l} ng={cmct_in_ng} as={cmct_in_a} ad={cmct_in_a} ps={cmct_in_p} pd={cmct_in_p}   ; gm/ID 16 at 12.5 uA gives the 200 uS, L 0.25 um for a small gate load on the sense node
xm2 drive vref tail tail sg13_lv_pmos w={cmct_in_w} l={cmct_in_l} ng={cmct_in_ng} as={cmct_in_a} ad={cmct_in_a} ps={cmct_in_p} pd={cmct_in_p}
xm3 dio dio vssa vssa sg13_lv_nmos w={cmct_load_w} l={cmct_load_l} ng={cmct_load_ng} as={cmct_load_a} ad={cmct_load_a} ps={cmct_load_p} pd={cmct_load_p}   ; same density as the CT sinks, so cmc_ct balances at their gate voltage
xm4 drive dio vssa vssa sg13_lv_nmos w={cmct_load_w} l={cmct_load_l} ng={cmct_load_ng} as={cmct_load_a} ad={cmct_load_a} ps={cmct_load_p} pd={cmct_load_p}

* DAMPING
xr20 drive damp vssa rppd w={cmct_damp_w} l={cmct_damp_l}
xc3 damp vssa cap_cmim w={cmct_zero_w} l={cmct_zero_l}   ; 2 pF with the kick capacitor in parallel puts the zero near 5 MHz, a decade below the loop crossover
* The rising pdb edge charges the zero capacitor close to the gate level of the CT sinks,
* so they come up with the rest of the bias at release.
xc4 damp pdb cap_cmim w={cmct_kick_w} l={cmct_kick_l}   ; 1 pF, a third of the node, for a 0.4 V kick

* COUPLING TO THE CT SINKS
* The drive reaches the sinks' gates through xc5 and xc6, and their DC level comes from xm7a and
* xm7b, copies of the two sinks, through 4.4 Mohm. Each sink therefore carries half the replica's
* current whatever share of the folding current the SC sinks leave, and the SC path alone sets the
* DC common mode. The corner lies near 17 kHz (about 9 us), so within a microsecond of reset the CT
* path still holds the common mode as a DC loop.
xc5 drive cmc_ct cap_cmim w={cmct_couple_w} l={cmct_couple_l}   ; 1 pF each, a mirrored pair
xc6 drive cmc_ct cap_cmim w={cmct_couple_w} l={cmct_couple_l}
xm6a vbc ib vdda vdda sg13_lv_pmos w={cmct_pdio_w} l={cmct_pdio_l} ng={cmct_pdio_ng} as={cmct_pdio_a} ad={cmct_pdio_a} ps={cmct_pdio_p} pd={cmct_pdio_p}   ; 1:1, 5 uA
xm7a vbc vbc vssa vssa sg13_lv_nmos w={ota_sink_ct_w} l={ota_sink_ct_l} ng={ota_sink_ct_ng} as={ota_sink_ct_a} ad={ota_sink_ct_a} ps={ota_sink_ct_p} pd={ota_sink_ct_p}   ; copies of the two sinks, drawn beside them, 5 uA each
xm7b vbc vbc vssa vssa sg13_lv_nmos w={ota_sink_ct_w} l={ota_sink_ct_l} ng={ota_sink_ct_ng} as={ota_sink_ct_a} ad={ota_sink_ct_a} ps={ota_sink_ct_p} pd={ota_sink_ct_p}
xr21 vbc sb1 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr22 sb1 sb2 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr23 sb2 sb3 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr24 sb3 sb4 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr25 sb4 sb5 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr26 sb5 sb6 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr27 sb6 sb7 vssa rhigh w={cmct_bias_w} l={cmct_bias_l}
xr28 sb7 cmc_ct vssa rhigh w={cmct_bias_w} l={cmct_bias_l}

* POWER DOWN
xinv pdb pd vdda vssa sg13g2_inv_1
xk1 ib pdb vdda vdda sg13_lv_pmos w={cmct_swp_w} l={cmct_swp_l} ng={cmct_swp_ng} as={cmct_swp_a} ad={cmct_swp_a} ps={cmct_swp_p} pd={cmct_swp_p}
xk2 drive pd vssa vssa sg13_lv_nmos w={cmct_swn_w} l={cmct_swn_l} ng={cmct_swn_ng} as={cmct_swn_a} ad={cmct_swn_a} ps={cmct_swn_p} pd={cmct_swn_p}
xk3 dio pd vssa vssa sg13_lv_nmos w={cmct_swn_w} l={cmct_swn_l} ng={cmct_swn_ng} as={cmct_swn_a} ad={cmct_swn_a} ps={cmct_swn_p} pd={cmct_swn_p}
* cmrst shorts the coupling capacitors. While the SC path's reset charges the SC sink gates the CT
* path must carry the folding current, and a sink gate pinned to the replica then let the outputs
* rise 0.3 V past the reset switches. The pair leaves reset empty, at the drive's own level.
* A complementary pair, because the drive reaches 0.7 V in reset at slow, where an NMOS alone
* leaves 40 mV across the pair.
xinv2 cmrstb cmrst vdda vssa sg13g2_inv_1
xk5 cmc_ct cmrst drive vssa sg13_lv_nmos w={cmct_swn_w} l={cmct_swn_l} ng={cmct_swn_ng} as={cmct_swn_a} ad={cmct_swn_a} ps={cmct_swn_p} pd={cmct_swn_p}
xk6 cmc_ct cmrstb drive vdda sg13_lv_pmos w={cmct_swp_w} l={cmct_swp_l} ng={cmct_swp_ng} as={cmct_swp_a} ad={cmct_swp_a} ps={cmct_swp_p} pd={cmct_swp_p}
xk4 cmc_ct pd vssa vssa sg13_lv_nmos w={cmct_swn_w} l={cmct_swn_l} ng={cmct_swn_ng} as={cmct_swn_a} ad={cmct_swn_a} ps={cmct_swn_p} pd={cmct_swn_p}

.ends cmfb_ct
