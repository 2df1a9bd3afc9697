.subckt comparator vdda vssa pd inp inn strobe q

* CONTROL
xinv_pd pdb pd vdda vssa sg13g2_inv_1
xnand_strobe strobeb strobe pdb vdda vssa sg13g2_nand2_1

* STRONGARM LATCH
* PMOS input for an envelope near 0.25 V at slow; outputs reset low and the one on the higher input rises
xmt tail strobeb vdda vdda sg13_lv_pmos w={cmp_tail_w} l={cmp_tail_l} ng={cmp_tail_ng} as={cmp_tail_a} ad={cmp_tail_a} ps={cmp_tail_p} pd={cmp_tail_p}    ; narrow, so the pair integrates at low overdrive
xm1 x1 inp tail vdda sg13_lv_pmos w={cmp_in_w} l={cmp_in_l} ng={cmp_in_ng} as={cmp_in_a} ad={cmp_in_a} ps={cmp_in_p} pd={cmp_in_p}    ; 1.5 um2 a side, limited by the kickback into env
xm2 x2 inn tail vdda sg13_lv_pmos w={cmp_in_w} l={cmp_in_l} ng={cmp_in_ng} as={cmp_in_a} ad={cmp_in_a} ps={cmp_in_p} pd={cmp_in_p}
xm3 outn outp x1 vdda sg13_lv_pmos w={cmp_latch_p_w} l={cmp_latch_p_l} ng={cmp_latch_p_ng} as={cmp_latch_p_a} ad={cmp_latch_p_a} ps={cmp_latch_p_p} pd={cmp_latch_p_p}    ; L 0.25 for matching
xm4 outp outn x2 vdda sg13_lv_pmos w={cmp_latch_p_w} l={cmp_latch_p_l} ng={cmp_latch_p_ng} as={cmp_latch_p_a} ad={cmp_latch_p_a} ps={cmp_latch_p_p} pd={cmp_latch_p_p}
xm5 outn outp vssa vssa sg13_lv_nmos w={cmp_latch_n_w} l={cmp_latch_n_l} ng={cmp_latch_n_ng} as={cmp_latch_n_a} ad={cmp_latch_n_a} ps={cmp_latch_n_p} pd={cmp_latch_n_p}
xm6 outp outn vssa vssa sg13_lv_nmos w={cmp_latch_n_w} l={cmp_latch_n_l} ng={cmp_latch_n_ng} as={cmp_latch_n_a} ad={cmp_latch_n_a} ps={cmp_latch_n_p} pd={cmp_latch_n_p}

* Reset to vssa while strobe is low
xmr1 outn strobeb vssa vssa sg13_lv_nmos w={cmp_reset_w} l={cmp_reset_l} ng={cmp_reset_ng} as={cmp_reset_a} ad={cmp_reset_a} ps={cmp_reset_p} pd={cmp_reset_p}    ; L 0.25, their turn-off sets part of the offset
xmr2 outp strobeb vssa vssa sg13_lv_nmos w={cmp_reset_w} l={cmp_reset_l} ng={cmp_reset_ng} as={cmp_reset_a} ad={cmp_reset_a} ps={cmp_reset_p} pd={cmp_reset_p}
xmr3 x1 strobeb vssa vssa sg13_lv_nmos w={cmp_reset_w} l={cmp_reset_l} ng={cmp_reset_ng} as={cmp_reset_a} ad={cmp_reset_a} ps={cmp_reset_p} pd={cmp_reset_p}
xmr4 x2 strobeb vssa vssa sg13_lv_nmos w={cmp_reset_w} l={cmp_reset_l} ng={cmp_reset_ng} as={cmp_reset_a} ad={cmp_reset_a} ps={cmp_reset_p} pd={cmp_reset_p}

* SR LATCH
* Both outputs drive the same pin of equal cells to keep the latch load symmetric
xnor_q q outn qb pd vdda vssa sg13g2_nor3_1
xnor_qb qb outp q vssa vdda vssa sg13g2_nor3_1

* WIRE LOADS
xw1 x1 vssa cparasitic c=2f
xw2 x2 vssa cparasitic c=2f
xw3 outp vssa cparasitic c=3f
xw4 outn vssa cparasitic c=3f
xw5 pd vssa cparasitic c=2f
* After a near-balanced decision both latch outputs rise part way and fall together at reset, and the
* SR latch then races. Without wire loads on q and qb that race stopped ngspice on a time step.
xw6 q vssa cparasitic c=2f
xw7 qb vssa cparasitic c=2f

.ends comparator
