.subckt rectifier vdda vssa pd inp inn env
xmsa sig_on cp sig_t vssa sg13_lv_nmos w=1u l=0.5u ng=1    ; preamp input
xmsb1 sig_s settle env vssa sg13_lv_nmos w=1u l=0.13u
xrtp1 vthp rtp1 vssa rppd w=0.5u l=10u
xcp inp cp cap_cmim w=18u l=18u
xinv pdb pd vdda vssa sg13g2_inv_1
xw1 cp vssa cparasitic c=5f
rbench cp vssa 1meg
.ends rectifier
