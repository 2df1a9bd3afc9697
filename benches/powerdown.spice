* cumulus-wake receiver, supply current 1 us into power-down
.include netlist/receiver.spice
.include benches/photodiode.spice
.include benches/clocks.spice
.include benches/vref.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]
.options method=gear

* SUPPLIES AND BENCH SOURCES
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}
xclocks phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks
xref vref 0 vref_source
xlight inp inn 0 photodiode amp=0 t0=0

* DUTY PULSE THROUGH KIT CELLS
* d_cosim passes no edge for an input that starts low, so the reset pulse starts from high.
* duty falls at 600 ns, so pd rises on the clock edge at 653.5 ns.
vrst_src rst_src 0 pwl(0 {vddd} 0.2n {vddd} 0.4n 0 5n 0 5.2n {vddd})
vduty_src duty_src 0 pwl(0 0 20n 0 20.2n {vddd} 600n {vddd} 600.2n 0)
xrst rst_n rst_src vddd 0 sg13g2_buf_1
xduty duty duty_src vddd 0 sg13g2_buf_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

xrx vdda 0 vddd inp inn vref phi1 phi1b phi2 phi2b clk rst_n duty thr0 thr1 thr2 wake receiver

.control
set num_threads=1
save v(xrx.pd_a) i(vsupply)
tran 0.1n 1.8u 0 1n
meas tran t_pd when v(xrx.pd_a)=0.5 rise=1 td=300n
let t_from = t_pd + 0.9u
let t_to = t_pd + 1.0u
meas tran i_sleep avg i(vsupply) from=$&t_from to=$&t_to
meas tran i_awake avg i(vsupply) from=400n to=600n
let i_pd_ua = -i_sleep * 1e6
let i_awake_ua = -i_awake * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_awake_ua = $&i_awake_ua"
.endc
.end
