.include netlist/tia_core.spice

.subckt receiver vdda vssa vddd inp inn vref phi1 phi1b phi2 phi2b clk rst_n duty thr0 thr1 thr2 wake

* BIAS
xbias vdda vssa pd_a ib_ota ib_cm ib_rect ib_thr bias

* TIA CORE
xcore vdda vssa pd_a inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst_a ib_ota ib_cm tia_core

* ENVELOPE DETECTOR
xrect vdda vssa pd_a outp outn vthp vthn settle_a env env_ref ib_rect rectifier
xthr vdda vssa pd_a thr0 thr1 thr2 vthp vthn ib_thr threshold
xcmp vdda vssa pd_a env env_ref strobe_a det comparator

* SEQUENCER
* The RTL runs in Icarus through d_cosim; the deck supplies the model sequencer_rtl.
abridge_in [clk rst_n duty det] [clk_d rst_n_d duty_d det_d] receiver_to_logic
aseq [clk_d rst_n_d duty_d det_d] [pd_d cmrst_d settle_d strobe_en_d wake_d] sequencer_rtl
abridge_out [pd_d cmrst_d settle_d strobe_en_d wake_d] [pd_l cmrst_l settle_l strobe_en_l wake_l] logic_to_receiver
* The input bridge has a single threshold: with an unknown band, Icarus sees 0-x-1 as two rising clock edges.
* Both bridges follow vddd, which runs from 1.08 to 1.32 V over the corners.
.model receiver_to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_to_receiver dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* INTERFACE CELLS ON VDDD
* Each logic output reaches the analog blocks through a kit cell, so the blocks see real edges and drive.
* pd, cmrst and settle are also asserted while duty is low, before the clock can do it. d_cosim drives
* every sequencer output low in the operating point, and without these gates the receiver would start awake.
xgate_pd pd_a pd_l duty vddd vssa sg13g2_nand2b_2
xgate_cmrst cmrst_a cmrst_l duty vddd vssa sg13g2_nand2b_1
xgate_settle settle_a settle_l duty vddd vssa sg13g2_nand2b_1
xand_strobe strobe_a clk strobe_en_l vddd vssa sg13g2_and2_1
xbuf_wake wake wake_l vddd vssa sg13g2_buf_1

* WIRE LOADS
xw_pd pd_a vssa cparasitic c=20f
xw_strobe strobe_a vssa cparasitic c=10f
xw_env env vssa cparasitic c=5f
xw_env_ref env_ref vssa cparasitic c=5f

.ends receiver
