.subckt threshold vdda vssa pd thr0 thr1 thr2 vthp vthn ib

* CURRENT MIRRORS
* ib is sunk by the bias, and five units at ib against one at vthp give I_thr = ib / 5
xp1 ib ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}   ; L 4 um, gm/gds above 250 for the vthp range
xp2 ib ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}
xp3 ib ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}
xp4 ib ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}
xp7 ib ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}
xp5 vthp ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}   ; I_thr source, gm/ID 12 keeps Vdsat near 0.15 V at vthp 0.82 V
xp6 vc ib vdda vdda sg13_lv_pmos w={thr_pmirror_w} l={thr_pmirror_l} ng={thr_pmirror_ng} as={thr_pmirror_a} ad={thr_pmirror_a} ps={thr_pmirror_p} pd={thr_pmirror_p}   ; feeds the sink reference

* SINK
* the cascode gate vc sits I_thr times thr_rcas (0.1 V) above the mirror gate vg, which holds the
* bottom devices near 0.17 V of Vds. NMOS gm/gds is only about 35 here, so both must stay saturated
xr12 vc vg vssa rppd w={thr_rcas_w} l={thr_rcas_l}
xn1 vg vc xr vssa sg13_lv_nmos w={thr_ntop_w} l={thr_ntop_l} ng={thr_ntop_ng} as={thr_ntop_a} ad={thr_ntop_a} ps={thr_ntop_p} pd={thr_ntop_p}   ; gm/ID 20, L 2 um
xn2 xr vg vssa vssa sg13_lv_nmos w={thr_nbot_w} l={thr_nbot_l} ng={thr_nbot_ng} as={thr_nbot_a} ad={thr_nbot_a} ps={thr_nbot_p} pd={thr_nbot_p}   ; gm/ID 12, L 4 um for output resistance
xn3 vthn vc xs vssa sg13_lv_nmos w={thr_ntop_w} l={thr_ntop_l} ng={thr_ntop_ng} as={thr_ntop_a} ad={thr_ntop_a} ps={thr_ntop_p} pd={thr_ntop_p}   ; I_thr sink, holds for vthn from 0.28 to 0.78 V
xn4 xs vg vssa vssa sg13_lv_nmos w={thr_nbot_w} l={thr_nbot_l} ng={thr_nbot_ng} as={thr_nbot_a} ad={thr_nbot_a} ps={thr_nbot_p} pd={thr_nbot_p}

* STRING
* R0 is four units, then R1, 2 R1 and 4 R1 of one, two and four units, all of one unit resistor
xr1 vthp s1 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr2 s1 s2 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr3 s2 s3 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr4 s3 a0 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr5 a0 a1 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr6 a1 s4 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr7 s4 a2 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr8 a2 s5 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr9 s5 s6 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr10 s6 s7 vssa rppd w={thr_unit_w} l={thr_unit_l}
xr11 s7 vthn vssa rppd w={thr_unit_w} l={thr_unit_l}

* SEGMENT BYPASS
* each transmission gate conducts while its pin is low. The PMOS wells sit on the gate's upper
* terminal to remove the body effect, which at 1.08 V and mid-rail would leave both halves nearly off
xi0 thr0b thr0 vdda vssa sg13g2_inv_1
xi1 thr1b thr1 vdda vssa sg13g2_inv_1
xi2 thr2b thr2 vdda vssa sg13g2_inv_1
xg0n a0 thr0b a1 vssa sg13_lv_nmos w={thr_swn_w} l={thr_swn_l} ng={thr_swn_ng} as={thr_swn_a} ad={thr_swn_a} ps={thr_swn_p} pd={thr_swn_p}   ; 140 ohm worst at slow, 0.55 V, so three in series stay below 3% of R0
xg0p a0 thr0 a1 a0 sg13_lv_pmos w={thr_swp_w} l={thr_swp_l} ng={thr_swp_ng} as={thr_swp_a} ad={thr_swp_a} ps={thr_swp_p} pd={thr_swp_p}   ; twice the NMOS for the 0.8 V common mode
xg1n a1 thr1b a2 vssa sg13_lv_nmos w={thr_swn_w} l={thr_swn_l} ng={thr_swn_ng} as={thr_swn_a} ad={thr_swn_a} ps={thr_swn_p} pd={thr_swn_p}
xg1p a1 thr1 a2 a1 sg13_lv_pmos w={thr_swp_w} l={thr_swp_l} ng={thr_swp_ng} as={thr_swp_a} ad={thr_swp_a} ps={thr_swp_p} pd={thr_swp_p}
xg2n a2 thr2b vthn vssa sg13_lv_nmos w={thr_swn_w} l={thr_swn_l} ng={thr_swn_ng} as={thr_swn_a} ad={thr_swn_a} ps={thr_swn_p} pd={thr_swn_p}
xg2p a2 thr2 vthn a2 sg13_lv_pmos w={thr_swp_w} l={thr_swp_l} ng={thr_swp_ng} as={thr_swp_a} ad={thr_swp_a} ps={thr_swp_p} pd={thr_swp_p}

* POWER DOWN
xi3 pdb pd vdda vssa sg13g2_inv_1
xk1 ib pdb vdda vdda sg13_lv_pmos w={thr_pdp_w} l={thr_pdp_l} ng={thr_pdp_ng} as={thr_pdp_a} ad={thr_pdp_a} ps={thr_pdp_p} pd={thr_pdp_p}
xk2 vg pd vssa vssa sg13_lv_nmos w={thr_pdn_w} l={thr_pdn_l} ng={thr_pdn_ng} as={thr_pdn_a} ad={thr_pdn_a} ps={thr_pdn_p} pd={thr_pdn_p}
xk3 vc pd vssa vssa sg13_lv_nmos w={thr_pdn_w} l={thr_pdn_l} ng={thr_pdn_ng} as={thr_pdn_a} ad={thr_pdn_a} ps={thr_pdn_p} pd={thr_pdn_p}

* WIRE LOADS
xw1 ib vssa cparasitic c=10f
xw2 vthp vssa cparasitic c=5f
xw3 vthn vssa cparasitic c=5f
.ends threshold
