.subckt bias vdda vssa pd ib_ota ib_cm ib_rect ib_thr

* BETA MULTIPLIER
* xm2 is four units of xm1 (K = 4)
xp1 vp vp vdda vdda sg13_lv_pmos w={bias_pcore_w} l={bias_pcore_l} ng={bias_pcore_ng} as={bias_pcore_a} ad={bias_pcore_a} ps={bias_pcore_p} pd={bias_pcore_p}   ; gm/ID 12, L 0.5 um so vp settles well inside 100 ns
xp2 vn vp vdda vdda sg13_lv_pmos w={bias_pcore_w} l={bias_pcore_l} ng={bias_pcore_ng} as={bias_pcore_a} ad={bias_pcore_a} ps={bias_pcore_p} pd={bias_pcore_p}   ; 1:1 with xp1
xm1 vn vn vssa vssa sg13_lv_nmos w={bias_ncore_w} l={bias_ncore_l} ng={bias_ncore_ng} as={bias_ncore_a} ad={bias_ncore_a} ps={bias_ncore_p} pd={bias_ncore_p}   ; gm/ID 20, weak inversion gives n UT ln(K) / R
xm2a vp vn ns vssa sg13_lv_nmos w={bias_ncore_w} l={bias_ncore_l} ng={bias_ncore_ng} as={bias_ncore_a} ad={bias_ncore_a} ps={bias_ncore_p} pd={bias_ncore_p}   ; repeated units for matching
xm2b vp vn ns vssa sg13_lv_nmos w={bias_ncore_w} l={bias_ncore_l} ng={bias_ncore_ng} as={bias_ncore_a} ad={bias_ncore_a} ps={bias_ncore_p} pd={bias_ncore_p}
xm2c vp vn ns vssa sg13_lv_nmos w={bias_ncore_w} l={bias_ncore_l} ng={bias_ncore_ng} as={bias_ncore_a} ad={bias_ncore_a} ps={bias_ncore_p} pd={bias_ncore_p}
xm2d vp vn ns vssa sg13_lv_nmos w={bias_ncore_w} l={bias_ncore_l} ng={bias_ncore_ng} as={bias_ncore_a} ad={bias_ncore_a} ps={bias_ncore_p} pd={bias_ncore_p}
xr1 ns nr vssa rppd w={bias_rptat_w} l={bias_rptat_l}   ; 31 kohm in two segments
xr2 nr nq vssa rppd w={bias_rptat_w} l={bias_rptat_l}
* xk8 opens the xm2 branch in power down, because xm2 at Vgs = 0 and full Vds leaks over 100 nA at fast 85 C
xk8 nq pdb vssa vssa sg13_lv_nmos w={bias_swfoot_w} l={bias_swfoot_l} ng={bias_swfoot_ng} as={bias_swfoot_a} ad={bias_swfoot_a} ps={bias_swfoot_p} pd={bias_swfoot_p}   ; about 300 ohm on, 1% of bias_rptat

* START-UP
* st rises through the weak pull-up while the core is off, and xs3 pulls vp down; once xm1
* conducts, xs2 sinks far more than the pull-up supplies and st falls to vssa
xs1a st1 pd vdda vdda sg13_lv_pmos w={bias_ppull_w} l={bias_ppull_l} ng={bias_ppull_ng} as={bias_ppull_a} ad={bias_ppull_a} ps={bias_ppull_p} pd={bias_ppull_p}   ; four L 4 um in series, about 1 uA while st is low
xs1b st2 pd st1 vdda sg13_lv_pmos w={bias_ppull_w} l={bias_ppull_l} ng={bias_ppull_ng} as={bias_ppull_a} ad={bias_ppull_a} ps={bias_ppull_p} pd={bias_ppull_p}
xs1c st3 pd st2 vdda sg13_lv_pmos w={bias_ppull_w} l={bias_ppull_l} ng={bias_ppull_ng} as={bias_ppull_a} ad={bias_ppull_a} ps={bias_ppull_p} pd={bias_ppull_p}
xs1d st pd st3 vdda sg13_lv_pmos w={bias_ppull_w} l={bias_ppull_l} ng={bias_ppull_ng} as={bias_ppull_a} ad={bias_ppull_a} ps={bias_ppull_p} pd={bias_ppull_p}
* xs4 kicks st high on the pd release edge, so the core does not wait for the weak pull-up
xs4 pdb st cap_cmim w={bias_kick_w} l={bias_kick_l}
xs2 st vn vssa vssa sg13_lv_nmos w={bias_nsense_w} l={bias_nsense_l} ng={bias_nsense_ng} as={bias_nsense_a} ad={bias_nsense_a} ps={bias_nsense_p} pd={bias_nsense_p}   ; 1.4 times xm1, outweighs the pull-up once the core runs
xs3 vp st vssa vssa sg13_lv_nmos w={bias_ninject_w} l={bias_ninject_l} ng={bias_ninject_ng} as={bias_ninject_a} ad={bias_ninject_a} ps={bias_ninject_p} pd={bias_ninject_p}   ; injection, several uA while st is high

* PTAT OUTPUT
* self-biased cascode: the wide top device holds the bottom's Vds at 90 to 160 mV, and every
* output repeats the reference stack exactly
xo1 vno vp vdda vdda sg13_lv_pmos w={bias_pref_w} l={bias_pref_l} ng={bias_pref_ng} as={bias_pref_a} ad={bias_pref_a} ps={bias_pref_p} pd={bias_pref_p}   ; 2.5x xp1, 5 uA reference
xo2 vno vno xo vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}   ; gm/ID 22, L 1 um
xo3 xo vno vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}   ; gm/ID 12, L 2 um for matching
xe1 ib_rect vno xe vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}
xe2 xe vno vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}

* CTAT BRANCH
* three weak-inversion diodes minus one moderate-inversion follower leave a CTAT voltage on vz
xd1 vx vp vdda vdda sg13_lv_pmos w={bias_pstack_w} l={bias_pstack_l} ng={bias_pstack_ng} as={bias_pstack_a} ad={bias_pstack_a} ps={bias_pstack_p} pd={bias_pstack_p}   ; a quarter of xp1
xd2 vx vx vw vssa sg13_lv_nmos w={bias_ndiode_w} l={bias_ndiode_l} ng={bias_ndiode_ng} as={bias_ndiode_a} ad={bias_ndiode_a} ps={bias_ndiode_p} pd={bias_ndiode_p}   ; W/L 12 in weak inversion, its Vgs is the CTAT source
xd3 vw vw vy vssa sg13_lv_nmos w={bias_ndiode_w} l={bias_ndiode_l} ng={bias_ndiode_ng} as={bias_ndiode_a} ad={bias_ndiode_a} ps={bias_ndiode_p} pd={bias_ndiode_p}
xd6 vy vy vssa vssa sg13_lv_nmos w={bias_ndiode_w} l={bias_ndiode_l} ng={bias_ndiode_ng} as={bias_ndiode_a} ad={bias_ndiode_a} ps={bias_ndiode_p} pd={bias_ndiode_p}
xd4 vpc vx vz vssa sg13_lv_nmos w={bias_nfollow_w} l={bias_nfollow_l} ng={bias_nfollow_ng} as={bias_nfollow_a} ad={bias_nfollow_a} ps={bias_nfollow_p} pd={bias_nfollow_p}   ; gm/ID 10, its flatter Vgs leaves the diodes' slope on vz
xd5 vpc vpc vdda vdda sg13_lv_pmos w={bias_pctat_w} l={bias_pctat_l} ng={bias_pctat_ng} as={bias_pctat_a} ad={bias_pctat_a} ps={bias_pctat_p} pd={bias_pctat_p}   ; CTAT diode
xr3 vz nc1 vssa rppd w={bias_rctat_w} l={bias_rctat_l}   ; 125 kohm in four segments
xr4 nc1 nc2 vssa rppd w={bias_rctat_w} l={bias_rctat_l}
xr5 nc2 nc3 vssa rppd w={bias_rctat_w} l={bias_rctat_l}
xr6 nc3 vssa vssa rppd w={bias_rctat_w} l={bias_rctat_l}

* FLAT OUTPUTS
xt1 vnt vp vdda vdda sg13_lv_pmos w={bias_pptat_w} l={bias_pptat_l} ng={bias_pptat_ng} as={bias_pptat_a} ad={bias_pptat_a} ps={bias_pptat_p} pd={bias_pptat_p}   ; PTAT share
xt2 vnt vpc vdda vdda sg13_lv_pmos w={bias_pctat_w} l={bias_pctat_l} ng={bias_pctat_ng} as={bias_pctat_a} ad={bias_pctat_a} ps={bias_pctat_p} pd={bias_pctat_p}   ; CTAT share, 1:1 with xd5
xt3 vnt vnt xt vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}   ; same stack as the PTAT outputs
xt4 xt vnt vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}
xt5 ib_thr vnt xu vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}
xt6 xu vnt vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}
* The core takes its references from the flat stack too. With the PTAT current (7.8 uA at
* fast, 85 C) the NMOS side of the folded cascode left its saturation region on the low
* output at 1 uA mean photocurrent, and the OTA gain fell to 51 dB.
xa1 ib_ota vnt xa vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}
xa2 xa vnt vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}
xc1 ib_cm vnt xc vssa sg13_lv_nmos w={bias_ntop_w} l={bias_ntop_l} ng={bias_ntop_ng} as={bias_ntop_a} ad={bias_ntop_a} ps={bias_ntop_p} pd={bias_ntop_p}
xc2 xc vnt vssa vssa sg13_lv_nmos w={bias_nbot_w} l={bias_nbot_l} ng={bias_nbot_ng} as={bias_nbot_a} ad={bias_nbot_a} ps={bias_nbot_p} pd={bias_nbot_p}

* POWER DOWN
xinv pdb pd vdda vssa sg13g2_inv_1
xk1 vp pdb vdda vdda sg13_lv_pmos w={bias_swp_w} l={bias_swp_l} ng={bias_swp_ng} as={bias_swp_a} ad={bias_swp_a} ps={bias_swp_p} pd={bias_swp_p}
xk2 vpc pdb vdda vdda sg13_lv_pmos w={bias_swp_w} l={bias_swp_l} ng={bias_swp_ng} as={bias_swp_a} ad={bias_swp_a} ps={bias_swp_p} pd={bias_swp_p}
xk3 vn pd vssa vssa sg13_lv_nmos w={bias_swn_w} l={bias_swn_l} ng={bias_swn_ng} as={bias_swn_a} ad={bias_swn_a} ps={bias_swn_p} pd={bias_swn_p}
xk4 vno pd vssa vssa sg13_lv_nmos w={bias_swn_w} l={bias_swn_l} ng={bias_swn_ng} as={bias_swn_a} ad={bias_swn_a} ps={bias_swn_p} pd={bias_swn_p}
xk5 vnt pd vssa vssa sg13_lv_nmos w={bias_swn_w} l={bias_swn_l} ng={bias_swn_ng} as={bias_swn_a} ad={bias_swn_a} ps={bias_swn_p} pd={bias_swn_p}
xk6 vx pd vssa vssa sg13_lv_nmos w={bias_swn_w} l={bias_swn_l} ng={bias_swn_ng} as={bias_swn_a} ad={bias_swn_a} ps={bias_swn_p} pd={bias_swn_p}
xk7 st pd vssa vssa sg13_lv_nmos w={bias_swn_w} l={bias_swn_l} ng={bias_swn_ng} as={bias_swn_a} ad={bias_swn_a} ps={bias_swn_p} pd={bias_swn_p}

* WIRE LOADS
xw1 vp vssa cparasitic c=5f
xw2 vn vssa cparasitic c=5f
xw3 vno vssa cparasitic c=10f
xw4 vnt vssa cparasitic c=5f
xw5 vpc vssa cparasitic c=5f
.ends bias
