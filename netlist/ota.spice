.subckt ota vdda vssa pd inp inn outp outn cmc_sc cmc_ct vbn ib

* BIAS LINES
xm10 ib ib vdda vdda sg13_lv_pmos w={ota_pdio_w} l={ota_pdio_l} ng={ota_pdio_ng} as={ota_pdio_a} ad={ota_pdio_a} ps={ota_pdio_p} pd={ota_pdio_p}   ; gm/ID 14, L 0.5 um keeps the gate line small for start-up
xm11a vbn ib vdda vdda sg13_lv_pmos w={ota_pdio_w} l={ota_pdio_l} ng={ota_pdio_ng} as={ota_pdio_a} ad={ota_pdio_a} ps={ota_pdio_p} pd={ota_pdio_p}   ; 2:1, 10 uA so vbn and cmc_sc come up within the reset time
xm11b vbn ib vdda vdda sg13_lv_pmos w={ota_pdio_w} l={ota_pdio_l} ng={ota_pdio_ng} as={ota_pdio_a} ad={ota_pdio_a} ps={ota_pdio_p} pd={ota_pdio_p}
xm12 rep vbn vssa vssa sg13_lv_nmos w={ota_rep_w} l={ota_rep_l} ng={ota_rep_ng} as={ota_rep_a} ad={ota_rep_a} ps={ota_rep_p} pd={ota_rep_p}   ; replica of the SC sinks: two of their fingers, the same width, at their density
xm17 vbn vcn rep vssa sg13_lv_nmos w={ota_rcas_w} l={ota_rcas_l} ng={ota_rcas_ng} as={ota_rcas_a} ad={ota_rcas_a} ps={ota_rcas_p} pd={ota_rcas_p}   ; cascode at the main cascode density, puts the replica drain at the folding-node level
xm13 vcn ib vdda vdda sg13_lv_pmos w={ota_pdio_w} l={ota_pdio_l} ng={ota_pdio_ng} as={ota_pdio_a} ad={ota_pdio_a} ps={ota_pdio_p} pd={ota_pdio_p}   ; 1:1, feeds the NMOS cascode line
xm14 vcn vcn vssa vssa sg13_lv_nmos w={ota_ncb_w} l={ota_ncb_l} ng={ota_ncb_ng} as={ota_ncb_a} ad={ota_ncb_a} ps={ota_ncb_p} pd={ota_ncb_p}   ; gm/ID 8 puts the folding nodes at 0.18 to 0.24 V, so sinks and cascodes both keep Vds above Vdsat
xm15 vcp vbn vssa vssa sg13_lv_nmos w={ota_rep_w} l={ota_rep_l} ng={ota_rep_ng} as={ota_rep_a} ad={ota_rep_a} ps={ota_rep_p} pd={ota_rep_p}   ; copy of the replica, 10 uA
xm16 vcp vcp vdda vdda sg13_lv_pmos w={ota_pcb_w} l={ota_pcb_l} ng={ota_pcb_ng} as={ota_pcb_a} ad={ota_pcb_a} ps={ota_pcb_p} pd={ota_pcb_p}   ; gm/ID 6, Vsg 0.67 V leaves the top sources 0.23 V

* INPUT PAIR
xm5 src ib vdda vdda sg13_lv_pmos w={ota_tail_w} l={ota_tail_l} ng={ota_tail_ng} as={ota_tail_a} ad={ota_tail_a} ps={ota_tail_p} pd={ota_tail_p}   ; 26x reference, 130 uA, gm/ID 14 for a small Vdsat at slow
xm1 foldn inp src src sg13_lv_pmos w={ota_in_w} l={ota_in_l} ng={ota_in_ng} as={ota_in_a} ad={ota_in_a} ps={ota_in_p} pd={ota_in_p}   ; gm/ID 24, gm 1.56 mS, L 0.5 um keeps |Vgs| below 0.45 V at slow
xm2 foldp inn src src sg13_lv_pmos w={ota_in_w} l={ota_in_l} ng={ota_in_ng} as={ota_in_a} ad={ota_in_a} ps={ota_in_p} pd={ota_in_p}   ; matched to xm1, bulk on its source

* FOLDED CASCODE, OUTP SIDE
xm20 topp ib vdda vdda sg13_lv_pmos w={ota_ptop_w} l={ota_ptop_l} ng={ota_ptop_ng} as={ota_ptop_a} ad={ota_ptop_a} ps={ota_ptop_p} pd={ota_ptop_p}   ; 4x reference, 20 uA, so more of the budget goes to the input pair
xm21 outp vcp topp vdda sg13_lv_pmos w={ota_pcas_w} l={ota_pcas_l} ng={ota_pcas_ng} as={ota_pcas_a} ad={ota_pcas_a} ps={ota_pcas_p} pd={ota_pcas_p}   ; gm/ID 16, L 0.5 um
xm22 outp vcn foldp vssa sg13_lv_nmos w={ota_ncas_w} l={ota_ncas_l} ng={ota_ncas_ng} as={ota_ncas_a} ad={ota_ncas_a} ps={ota_ncas_p} pd={ota_ncas_p}   ; gm/ID 20, saturated on the low output at 1 uA mean photocurrent at fast, L 1 um keeps the folding pole
xm23 foldp cmc_sc vssa vssa sg13_lv_nmos w={ota_sink_sc_w} l={ota_sink_sc_l} ng={ota_sink_sc_ng} as={ota_sink_sc_a} ad={ota_sink_sc_a} ps={ota_sink_sc_p} pd={ota_sink_sc_p}   ; SC sink, 75 uA in 15 fingers, gm/ID 12, L 4 um halves the folding-node conductance
xm24 foldp cmc_ct vssa vssa sg13_lv_nmos w={ota_sink_ct_w} l={ota_sink_ct_l} ng={ota_sink_ct_ng} as={ota_sink_ct_a} ad={ota_sink_ct_a} ps={ota_sink_ct_p} pd={ota_sink_ct_p}   ; CT sink, 10 uA, gm/ID 12, L 1 um keeps the cmc_ct node fast

* FOLDED CASCODE, OUTN SIDE
xm30 topn ib vdda vdda sg13_lv_pmos w={ota_ptop_w} l={ota_ptop_l} ng={ota_ptop_ng} as={ota_ptop_a} ad={ota_ptop_a} ps={ota_ptop_p} pd={ota_ptop_p}
xm31 outn vcp topn vdda sg13_lv_pmos w={ota_pcas_w} l={ota_pcas_l} ng={ota_pcas_ng} as={ota_pcas_a} ad={ota_pcas_a} ps={ota_pcas_p} pd={ota_pcas_p}
xm32 outn vcn foldn vssa sg13_lv_nmos w={ota_ncas_w} l={ota_ncas_l} ng={ota_ncas_ng} as={ota_ncas_a} ad={ota_ncas_a} ps={ota_ncas_p} pd={ota_ncas_p}
xm33 foldn cmc_sc vssa vssa sg13_lv_nmos w={ota_sink_sc_w} l={ota_sink_sc_l} ng={ota_sink_sc_ng} as={ota_sink_sc_a} ad={ota_sink_sc_a} ps={ota_sink_sc_p} pd={ota_sink_sc_p}
xm34 foldn cmc_ct vssa vssa sg13_lv_nmos w={ota_sink_ct_w} l={ota_sink_ct_l} ng={ota_sink_ct_ng} as={ota_sink_ct_a} ad={ota_sink_ct_a} ps={ota_sink_ct_p} pd={ota_sink_ct_p}

* POWER DOWN
* The gate lines go to their off rails; cmc_sc and cmc_ct are pulled down by the CMFB blocks.
xinv pdb pd vdda vssa sg13g2_inv_1
xk1 ib pdb vdda vdda sg13_lv_pmos w={ota_swp_w} l={ota_swp_l} ng={ota_swp_ng} as={ota_swp_a} ad={ota_swp_a} ps={ota_swp_p} pd={ota_swp_p}
xk2 vcp pdb vdda vdda sg13_lv_pmos w={ota_swp_w} l={ota_swp_l} ng={ota_swp_ng} as={ota_swp_a} ad={ota_swp_a} ps={ota_swp_p} pd={ota_swp_p}
xk3 vbn pd vssa vssa sg13_lv_nmos w={ota_swn_w} l={ota_swn_l} ng={ota_swn_ng} as={ota_swn_a} ad={ota_swn_a} ps={ota_swn_p} pd={ota_swn_p}
* The gate lines carry about 0.5 pF each. The pd edges kick them most of the way to their
* operating level, which the 5 uA reference alone would take some 50 ns to reach, and the
* NMOS and PMOS lines arrive together, so the outputs are not pushed to a rail at release.
xc1 ib pd cap_cmim w={ota_kick_w} l={ota_kick_l}
xc2 vcp pd cap_cmim w={ota_kick_w} l={ota_kick_l}
xc3 vbn pdb cap_cmim w={ota_kick_w} l={ota_kick_l}
xk4 vcn pd vssa vssa sg13_lv_nmos w={ota_swn_w} l={ota_swn_l} ng={ota_swn_ng} as={ota_swn_a} ad={ota_swn_a} ps={ota_swn_p} pd={ota_swn_p}

.ends ota
