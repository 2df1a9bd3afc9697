* op_bias: operating point of the bias block alone, each output on a 2/1 um PMOS diode
.options method=gear reltol=1e-4

* SUPPLIES
vdd vdda 0 {vdd}
vpd pdin 0 0
xbuf pd pdin vdda 0 sg13g2_buf_1

* BLOCK AND LOADS
xdut vdda 0 pd ota cm rect thr bias
vsota lota ota 0
vscm lcm cm 0
vsrect lrect rect 0
vsthr lthr thr 0
xlota lota lota vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcm lcm lcm vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlrect lrect lrect vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlthr lthr lthr vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
* A transient from power-up, because an operating point may find the core's zero-current state.
tran 1n 2u
foreach node vp vn vno vnt xo xt st
  let value = v(xdut.$node)
  meas tran level avg value from=1.8u to=2u
  set name = v_$node
  echo "$name = $&level"
end
foreach pin ota cm rect thr
  let value = v($pin)
  meas tran level avg value from=1.8u to=2u
  set name = pin_v_$pin
  echo "$name = $&level"
  let value = i(vs$pin) * 1e6
  meas tran level avg value from=1.8u to=2u
  set name = i_ua_$pin
  echo "$name = $&level"
end
let value = -i(vdd) * 1e6
meas tran level avg value from=1.8u to=2u
echo "i_vdda_ua = $&level"
.endc
.end
