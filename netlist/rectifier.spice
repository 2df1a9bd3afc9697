.subckt rectifier vdda vssa pd inp inn vthp vthn settle env env_ref ib

* CONTROL
xinv_pd pdb pd vdda vssa sg13g2_inv_1
xinv_settle settleb settle vdda vssa sg13g2_inv_1
* settle is also high through the whole sleep, so the precharge takes pd as well
xnor_pre pre pd settleb vdda vssa sg13g2_nor2_1
xinv_pre preb pre vdda vssa sg13g2_inv_1

* BIAS
* ib is sunk by the bias block, so the diode is a PMOS and every current is mirrored from it
xmp0 ib ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}    ; gm/ID 12, L 1 for mirror matching
xmp1 nb ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}    ; 1:1 into the NMOS diode
xmp2 vb ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}    ; two units, 10 uA into the input bias
xmp6 vb ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}
xmn0 nb nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}    ; tail unit, gm/ID 15, Vdsat about 0.1 V

* Input bias level: one pair Vgs above 0.25 V, so the preamp tails keep that at every corner.
* No decoupling here because vb must charge the coupling capacitors within the settle time.
xrvb vb vbd vssa rppd w={rect_vb_w} l={rect_vb_l}    ; 10 uA x 25 kohm = 0.25 V, tail saturated at fast 85 C
xmn1 vbd vbd vssa vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}    ; two pair devices at 5 uA each, the pair's density
xmn3 vbd vbd vssa vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}

* POWER DOWN
xmp3 ib pdb vdda vdda sg13_lv_pmos w={rect_pd_p_w} l={rect_pd_p_l} ng={rect_pd_p_ng} as={rect_pd_p_a} ad={rect_pd_p_a} ps={rect_pd_p_p} pd={rect_pd_p_p}    ; minimum, mirror gate off
xmn2 nb pd vssa vssa sg13_lv_nmos w={rect_pd_n_w} l={rect_pd_n_l} ng={rect_pd_n_ng} as={rect_pd_n_a} ad={rect_pd_n_a} ps={rect_pd_n_p} pd={rect_pd_n_p}    ; minimum, tail gates off
* The outputs are pulled up, not down, because the followers then sit at zero Vgs and draw nothing
xmp4 env pdb vdda vdda sg13_lv_pmos w={rect_pd_p_w} l={rect_pd_p_l} ng={rect_pd_p_ng} as={rect_pd_p_a} ad={rect_pd_p_a} ps={rect_pd_p_p} pd={rect_pd_p_p}    ; minimum
xmp5 env_ref pdb vdda vdda sg13_lv_pmos w={rect_pd_p_w} l={rect_pd_p_l} ng={rect_pd_p_ng} as={rect_pd_p_a} ad={rect_pd_p_a} ps={rect_pd_p_p} pd={rect_pd_p_p}    ; minimum

* AC COUPLING
xcp inp cp cap_cmim w={rect_couple_w} l={rect_couple_l}    ; 0.5 pF, the most the TIA drives
xcn inn cn cap_cmim w={rect_couple_w} l={rect_couple_l}
xrbp1 cp rbp1 vssa rppd w={rect_bias_w} l={rect_bias_l}    ; 150 kohm || 360 kohm = 106 kohm, 3 MHz with 0.5 pF
xrbp2 rbp1 rbp2 vssa rppd w={rect_bias_w} l={rect_bias_l}
xrbp3 rbp2 vb vssa rppd w={rect_bias_w} l={rect_bias_l}
xrbn1 cn rbn1 vssa rppd w={rect_bias_w} l={rect_bias_l}
xrbn2 rbn1 rbn2 vssa rppd w={rect_bias_w} l={rect_bias_l}
xrbn3 rbn2 vb vssa rppd w={rect_bias_w} l={rect_bias_l}

* Mean of the coupled nodes for the replica's common mode
xrmp1 cp rmp1 vssa rppd w={rect_mid_w} l={rect_mid_l}    ; 360 kohm, little differential load
xrmp2 rmp1 rmp2 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmp3 rmp2 rmp3 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmp4 rmp3 rmp4 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmp5 rmp4 rmp5 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmp6 rmp5 mid vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn1 cn rmn1 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn2 rmn1 rmn2 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn3 rmn2 rmn3 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn4 rmn3 rmn4 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn5 rmn4 rmn5 vssa rppd w={rect_mid_w} l={rect_mid_l}
xrmn6 rmn5 mid vssa rppd w={rect_mid_w} l={rect_mid_l}
xrtp1 vthp rtp1 vssa rppd w={rect_tie_w} l={rect_tie_l}    ; 100 kohm, 3 % of the threshold string's current
xrtp2 rtp1 mid vssa rppd w={rect_tie_w} l={rect_tie_l}
xrtn1 vthn rtn1 vssa rppd w={rect_tie_w} l={rect_tie_l}
xrtn2 rtn1 mid vssa rppd w={rect_tie_w} l={rect_tie_l}

* Settle bypass of the coupled nodes
xms1 cp settle vb vssa sg13_lv_nmos w={rect_sw_n_w} l={rect_sw_n_l} ng={rect_sw_n_ng} as={rect_sw_n_a} ad={rect_sw_n_a} ps={rect_sw_n_p} pd={rect_sw_n_p}    ; transmission gate, vb near mid-rail
xms2 cp settleb vb vdda sg13_lv_pmos w={rect_sw_p_w} l={rect_sw_p_l} ng={rect_sw_p_ng} as={rect_sw_p_a} ad={rect_sw_p_a} ps={rect_sw_p_p} pd={rect_sw_p_p}
xms3 cn settle vb vssa sg13_lv_nmos w={rect_sw_n_w} l={rect_sw_n_l} ng={rect_sw_n_ng} as={rect_sw_n_a} ad={rect_sw_n_a} ps={rect_sw_n_p} pd={rect_sw_n_p}
xms4 cn settleb vb vdda sg13_lv_pmos w={rect_sw_p_w} l={rect_sw_p_l} ng={rect_sw_p_ng} as={rect_sw_p_a} ad={rect_sw_p_a} ps={rect_sw_p_p} pd={rect_sw_p_p}

* PRECHARGE
* A stronger copy of the vb leg, on only while settle is high and pd low, drives the mean node, vb and the
* replica's inputs to their awake levels, which otherwise take microseconds through the 100 kohm ties.
xmpp1 pre_m ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}
xmpp2 pre_m ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}
xmpp3 pre_m ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}
xmpp4 pre_m ib vdda vdda sg13_lv_pmos w={rect_mirror_w} l={rect_mirror_l} ng={rect_mirror_ng} as={rect_mirror_a} ad={rect_mirror_a} ps={rect_mirror_p} pd={rect_mirror_p}
xrpt pre_m pre_c vssa rppd w={rect_charge_tap_w} l={rect_charge_tap_l}
xrpn pre_c pre_n vssa rppd w={rect_charge_tap_w} l={rect_charge_tap_l}
xrpl pre_n pre_d vssa rppd w={rect_charge_leg_w} l={rect_charge_leg_l}    ; 12.5 kohm below pre_c at twice the current of vb
xmnp1 pre_d pre_d pre_s vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}
xmnp2 pre_d pre_d pre_s vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}
xmnp3 pre_d pre_d pre_s vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}
xmnp4 pre_d pre_d pre_s vssa sg13_lv_nmos w={rect_vb_diode_w} l={rect_vb_diode_l} ng={rect_vb_diode_ng} as={rect_vb_diode_a} ad={rect_vb_diode_a} ps={rect_vb_diode_p} pd={rect_vb_diode_p}
* The leg is switched at its foot, where the NMOS has the whole supply as gate drive. A PMOS switch at
* the mirror's drain had about 0.5 V of drive and starved the leg at slow.
xmng pre_s pre vssa vssa sg13_lv_nmos w={rect_charge_gate_w} l={rect_charge_gate_l} ng={rect_charge_gate_ng} as={rect_charge_gate_a} ad={rect_charge_gate_a} ps={rect_charge_gate_p} pd={rect_charge_gate_p}
xmpm1 mid pre pre_c vssa sg13_lv_nmos w={rect_charge_bypass_n_w} l={rect_charge_bypass_n_l} ng={rect_charge_bypass_n_ng} as={rect_charge_bypass_n_a} ad={rect_charge_bypass_n_a} ps={rect_charge_bypass_n_p} pd={rect_charge_bypass_n_p}
xmpm2 mid preb pre_c vdda sg13_lv_pmos w={rect_charge_bypass_p_w} l={rect_charge_bypass_p_l} ng={rect_charge_bypass_p_ng} as={rect_charge_bypass_p_a} ad={rect_charge_bypass_p_a} ps={rect_charge_bypass_p_p} pd={rect_charge_bypass_p_p}
xmpb1 vb pre pre_c vssa sg13_lv_nmos w={rect_charge_bypass_n_w} l={rect_charge_bypass_n_l} ng={rect_charge_bypass_n_ng} as={rect_charge_bypass_n_a} ad={rect_charge_bypass_n_a} ps={rect_charge_bypass_n_p} pd={rect_charge_bypass_n_p}
xmpb2 vb preb pre_c vdda sg13_lv_pmos w={rect_charge_bypass_p_w} l={rect_charge_bypass_p_l} ng={rect_charge_bypass_p_ng} as={rect_charge_bypass_p_a} ad={rect_charge_bypass_p_a} ps={rect_charge_bypass_p_p} pd={rect_charge_bypass_p_p}
* vthp and vthn go to their own taps, about V_T / 2 above and below pre_c, never to each other. The taps
* follow the PTAT ib and not I_thr, so 60 kohm a side leaves V_T mostly to the 30 kohm string.
xrcp1 vthp rcp_c vssa rppd w={rect_charge_series_w} l={rect_charge_series_l}
xrcp2 rcp_c pre_sp vssa rppd w={rect_charge_series_w} l={rect_charge_series_l}
xmpp5 pre_sp pre pre_m vssa sg13_lv_nmos w={rect_charge_sw_n_w} l={rect_charge_sw_n_l} ng={rect_charge_sw_n_ng} as={rect_charge_sw_n_a} ad={rect_charge_sw_n_a} ps={rect_charge_sw_n_p} pd={rect_charge_sw_n_p}
xmpp6 pre_sp preb pre_m vdda sg13_lv_pmos w={rect_charge_sw_p_w} l={rect_charge_sw_p_l} ng={rect_charge_sw_p_ng} as={rect_charge_sw_p_a} ad={rect_charge_sw_p_a} ps={rect_charge_sw_p_p} pd={rect_charge_sw_p_p}
xrcn1 vthn rcn_c vssa rppd w={rect_charge_series_w} l={rect_charge_series_l}
xrcn2 rcn_c pre_sn vssa rppd w={rect_charge_series_w} l={rect_charge_series_l}
xmpn5 pre_sn pre pre_n vssa sg13_lv_nmos w={rect_charge_sw_n_w} l={rect_charge_sw_n_l} ng={rect_charge_sw_n_ng} as={rect_charge_sw_n_a} ad={rect_charge_sw_n_a} ps={rect_charge_sw_n_p} pd={rect_charge_sw_n_p}
xmpn6 pre_sn preb pre_n vdda sg13_lv_pmos w={rect_charge_sw_p_w} l={rect_charge_sw_p_l} ng={rect_charge_sw_p_ng} as={rect_charge_sw_p_a} ad={rect_charge_sw_p_a} ps={rect_charge_sw_p_p} pd={rect_charge_sw_p_p}

* SIGNAL PREAMP
xmsa sig_on cp sig_t vssa sg13_lv_nmos w={rect_pre_in_w} l={rect_pre_in_l} ng={rect_pre_in_ng} as={rect_pre_in_a} ad={rect_pre_in_a} ps={rect_pre_in_p} pd={rect_pre_in_p}    ; gm/ID 24 target at 5 uA (weak inversion), 16.7 dB with 80 kohm at tt
xmsb sig_op cn sig_t vssa sg13_lv_nmos w={rect_pre_in_w} l={rect_pre_in_l} ng={rect_pre_in_ng} as={rect_pre_in_a} ad={rect_pre_in_a} ps={rect_pre_in_p} pd={rect_pre_in_p}
xmst1 sig_t nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}    ; two tail units, 10 uA
xmst2 sig_t nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}
xrsp1 vdda rsp1 vssa rppd w={rect_load_w} l={rect_load_l}    ; 80 kohm, 0.4 V drop
xrsp2 rsp1 rsp2 vssa rppd w={rect_load_w} l={rect_load_l}
xrsp3 rsp2 rsp3 vssa rppd w={rect_load_w} l={rect_load_l}
xrsp4 rsp3 sig_op vssa rppd w={rect_load_w} l={rect_load_l}
xrsn1 vdda rsn1 vssa rppd w={rect_load_w} l={rect_load_l}
xrsn2 rsn1 rsn2 vssa rppd w={rect_load_w} l={rect_load_l}
xrsn3 rsn2 rsn3 vssa rppd w={rect_load_w} l={rect_load_l}
xrsn4 rsn3 sig_on vssa rppd w={rect_load_w} l={rect_load_l}

* SIGNAL DETECTOR AND FILTER
xmsd1 vdda sig_op sig_s vssa sg13_lv_nmos w={rect_det_in_w} l={rect_det_in_l} ng={rect_det_in_ng} as={rect_det_in_a} ad={rect_det_in_a} ps={rect_det_in_p} pd={rect_det_in_p}    ; gm/ID 20 at the whole tail, so the maximum is sharp
xmsd2 vdda sig_on sig_s vssa sg13_lv_nmos w={rect_det_in_w} l={rect_det_in_l} ng={rect_det_in_ng} as={rect_det_in_a} ad={rect_det_in_a} ps={rect_det_in_p} pd={rect_det_in_p}
xmsd3 sig_s nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}    ; one tail unit, 5 uA
xrsf1 sig_s rsf1 vssa rppd w={rect_filter_w} l={rect_filter_l}    ; 250 kohm x 0.8 pF = 200 ns, about 4x the coupling
xrsf2 rsf1 rsf2 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrsf3 rsf2 rsf3 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrsf4 rsf3 rsf4 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrsf5 rsf4 env vssa rppd w={rect_filter_w} l={rect_filter_l}
xcsf env vssa cap_cmim w={rect_hold_w} l={rect_hold_l}
* Filter bypass while settling; a transmission gate, because env_ref sits too high for an NMOS alone
xmsb1 sig_s settle env vssa sg13_lv_nmos w={rect_sw_n_w} l={rect_sw_n_l} ng={rect_sw_n_ng} as={rect_sw_n_a} ad={rect_sw_n_a} ps={rect_sw_n_p} pd={rect_sw_n_p}
xmsb2 sig_s settleb env vdda sg13_lv_pmos w={rect_sw_p_w} l={rect_sw_p_l} ng={rect_sw_p_ng} as={rect_sw_p_a} ad={rect_sw_p_a} ps={rect_sw_p_p} pd={rect_sw_p_p}
* wider bypass while precharging, because env starts at vdda and the 1 um gate alone is still 20 mV off at slow
xmsb3 sig_s pre env vssa sg13_lv_nmos w={rect_charge_bypass_n_w} l={rect_charge_bypass_n_l} ng={rect_charge_bypass_n_ng} as={rect_charge_bypass_n_a} ad={rect_charge_bypass_n_a} ps={rect_charge_bypass_n_p} pd={rect_charge_bypass_n_p}
xmsb4 sig_s preb env vdda sg13_lv_pmos w={rect_charge_bypass_p_w} l={rect_charge_bypass_p_l} ng={rect_charge_bypass_p_ng} as={rect_charge_bypass_p_a} ad={rect_charge_bypass_p_a} ps={rect_charge_bypass_p_p} pd={rect_charge_bypass_p_p}

* REPLICA PREAMP
xmra ref_on vthp ref_t vssa sg13_lv_nmos w={rect_pre_in_w} l={rect_pre_in_l} ng={rect_pre_in_ng} as={rect_pre_in_a} ad={rect_pre_in_a} ps={rect_pre_in_p} pd={rect_pre_in_p}    ; copy of the signal preamp
xmrb ref_op vthn ref_t vssa sg13_lv_nmos w={rect_pre_in_w} l={rect_pre_in_l} ng={rect_pre_in_ng} as={rect_pre_in_a} ad={rect_pre_in_a} ps={rect_pre_in_p} pd={rect_pre_in_p}
xmrt1 ref_t nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}
xmrt2 ref_t nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}
xrrp1 vdda rrp1 vssa rppd w={rect_load_w} l={rect_load_l}
xrrp2 rrp1 rrp2 vssa rppd w={rect_load_w} l={rect_load_l}
xrrp3 rrp2 rrp3 vssa rppd w={rect_load_w} l={rect_load_l}
xrrp4 rrp3 ref_op vssa rppd w={rect_load_w} l={rect_load_l}
xrrn1 vdda rrn1 vssa rppd w={rect_load_w} l={rect_load_l}
xrrn2 rrn1 rrn2 vssa rppd w={rect_load_w} l={rect_load_l}
xrrn3 rrn2 rrn3 vssa rppd w={rect_load_w} l={rect_load_l}
xrrn4 rrn3 ref_on vssa rppd w={rect_load_w} l={rect_load_l}

* REPLICA DETECTOR AND FILTER
xmrd1 vdda ref_op ref_s vssa sg13_lv_nmos w={rect_det_in_w} l={rect_det_in_l} ng={rect_det_in_ng} as={rect_det_in_a} ad={rect_det_in_a} ps={rect_det_in_p} pd={rect_det_in_p}
xmrd2 vdda ref_on ref_s vssa sg13_lv_nmos w={rect_det_in_w} l={rect_det_in_l} ng={rect_det_in_ng} as={rect_det_in_a} ad={rect_det_in_a} ps={rect_det_in_p} pd={rect_det_in_p}
xmrd3 ref_s nb vssa vssa sg13_lv_nmos w={rect_tail_w} l={rect_tail_l} ng={rect_tail_ng} as={rect_tail_a} ad={rect_tail_a} ps={rect_tail_p} pd={rect_tail_p}
xrrf1 ref_s rrf1 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrrf2 rrf1 rrf2 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrrf3 rrf2 rrf3 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrrf4 rrf3 rrf4 vssa rppd w={rect_filter_w} l={rect_filter_l}
xrrf5 rrf4 env_ref vssa rppd w={rect_filter_w} l={rect_filter_l}
xcrf env_ref vssa cap_cmim w={rect_hold_w} l={rect_hold_l}
xmrb1 ref_s settle env_ref vssa sg13_lv_nmos w={rect_sw_n_w} l={rect_sw_n_l} ng={rect_sw_n_ng} as={rect_sw_n_a} ad={rect_sw_n_a} ps={rect_sw_n_p} pd={rect_sw_n_p}
xmrb2 ref_s settleb env_ref vdda sg13_lv_pmos w={rect_sw_p_w} l={rect_sw_p_l} ng={rect_sw_p_ng} as={rect_sw_p_a} ad={rect_sw_p_a} ps={rect_sw_p_p} pd={rect_sw_p_p}
xmrb3 ref_s pre env_ref vssa sg13_lv_nmos w={rect_charge_bypass_n_w} l={rect_charge_bypass_n_l} ng={rect_charge_bypass_n_ng} as={rect_charge_bypass_n_a} ad={rect_charge_bypass_n_a} ps={rect_charge_bypass_n_p} pd={rect_charge_bypass_n_p}
xmrb4 ref_s preb env_ref vdda sg13_lv_pmos w={rect_charge_bypass_p_w} l={rect_charge_bypass_p_l} ng={rect_charge_bypass_p_ng} as={rect_charge_bypass_p_a} ad={rect_charge_bypass_p_a} ps={rect_charge_bypass_p_p} pd={rect_charge_bypass_p_p}

* WIRE LOADS
xw1 cp vssa cparasitic c=5f
xw2 cn vssa cparasitic c=5f
xw3 mid vssa cparasitic c=5f
xw4 sig_op vssa cparasitic c=5f
xw5 sig_on vssa cparasitic c=5f
xw6 ref_op vssa cparasitic c=5f
xw7 ref_on vssa cparasitic c=5f
xw8 sig_s vssa cparasitic c=5f
xw9 ref_s vssa cparasitic c=5f
xw10 env vssa cparasitic c=5f
xw11 env_ref vssa cparasitic c=5f

.ends rectifier
