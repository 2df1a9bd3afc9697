* cumulus-wake receiver, supply current 1 us into power-down
.include benches/receiver_harness.spice
.include benches/photodiode.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]
.options method=gear

* SUPPLY AND LIGHT
vsupply vdda 0 {vdd}
xlight inp inn 0 photodiode amp=0 t0=0

* RECEIVER ON ITS BENCH
* The operating point is asleep (receiver_harness). duty falls at 600 ns and pd rises with it.
xharness vdda inp inn wake receiver_harness duty_on=20n duty_off=600n

.control
set num_threads=1
save v(xharness.xrx.pd_a) i(vsupply)
tran 0.1n 1.8u 0 1n
meas tran t_pd when v(xharness.xrx.pd_a)=0.5 rise=1 td=300n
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
