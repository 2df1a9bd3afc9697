* bias start-up from power-down release and supply ramps

.param tramp=10u tdelay=100n up=0 pdstart=0 trelease=1 pdfall=1n
.csparam vsupply={vdd}
.csparam vdigital={vddd}

* SUPPLIES
* the pd buffer's supply ramps together with vdda, since both come up at wake
vdd vdda 0 pwl(0 {up*vdd} {tdelay} {up*vdd} {tdelay+tramp} {vdd})
vdig vdig 0 pwl(0 {up*vddd} {tdelay} {up*vddd} {tdelay+tramp} {vddd})

* POWER DOWN
vpd pdin 0 pwl(0 {pdstart*vddd} {trelease} {pdstart*vddd} {trelease+pdfall} 0)
xbuf pd pdin vdig 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vdda 0 pd ota cm rect thr bias

* LOADS
* every output sinks from a stand-in reference diode of its next block, through a sense source
vsota lota ota 0
vscm lcm cm 0
vsrect lrect rect 0
vsthr lthr thr 0
xlota lota lota vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcm lcm lcm vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlrect lrect lrect vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlthr lthr lthr vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwota ota 0 cparasitic c=20f
xwcm cm 0 cparasitic c=20f
xwrect rect 0 cparasitic c=20f
xwthr thr 0 cparasitic c=20f

.options method=gear reltol=1e-4
.save i(vdd) i(vsota) i(vscm) i(vsrect) i(vsthr) v(vdda) v(pd)

.control
set num_threads=1

* WINDOWS
* the PTAT ib_rect spans 3.2 uA (slow, -40 C) to 7.9 uA (fast, 85 C), the flat outputs 4.4 to 6.1 uA
let ptat_lo = 2.5e-6
let ptat_hi = 9e-6
let flat_lo = 3.5e-6
let flat_hi = 6.5e-6
let pd_mid = vdigital / 2
let vdda_95 = 0.95 * vsupply
set worst = 0
set dead = 0

* CASES
* 1 pd release with vdda up, 2 10 us ramp, 3 1 ms ramp, 4 pd release in the middle of a 10 us ramp
foreach case 1 2 3 4
  if $case = 1
    alterparam up = 1
    alterparam pdstart = 1
    alterparam trelease = 2u
    reset
    tran 0.1n 3u 0 2n
    let t_final = 2.9u
    let t_end = 3u
  end
  if $case = 2
    alterparam up = 0
    alterparam pdstart = 0
    alterparam tramp = 10u
    reset
    tran 0.1n 12.1u 0 5n
    let t_final = 12u
    let t_end = 12.1u
  end
  if $case = 3
    alterparam tramp = 1m
    reset
    tran 1n 1.02m 0 1u
    let t_final = 1.01m
    let t_end = 1.02m
  end
  if $case = 4
    alterparam tramp = 10u
    alterparam pdstart = 1
    alterparam trelease = 5.1u
    reset
    tran 0.1n 12.1u 0 5n
    let t_final = 12u
    let t_end = 12.1u
  end
  let case_dead = 0

  * final values
  let i_ota = -1
  let i_cm = -1
  let i_rect = -1
  let i_thr = -1
  meas tran i_ota avg i(vsota) from=$&t_final to=$&t_end
  meas tran i_cm avg i(vscm) from=$&t_final to=$&t_end
  meas tran i_rect avg i(vsrect) from=$&t_final to=$&t_end
  meas tran i_thr avg i(vsthr) from=$&t_final to=$&t_end
  if i_ota < flat_lo | i_ota > flat_hi | i_cm < flat_lo | i_cm > flat_hi
    let case_dead = 1
  end
  if i_rect < ptat_lo | i_rect > ptat_hi | i_thr < flat_lo | i_thr > flat_hi
    let case_dead = 1
  end

  * time reference, pd at 50% in case 1 and vdda at 95% otherwise
  let t_ref = -1
  if $case = 1
    meas tran t_ref when v(pd)=$&pd_mid fall=1
  else
    meas tran t_ref when v(vdda)=$&vdda_95 rise=1
  end
  if t_ref < 0
    let case_dead = 1
  end

  * last entry into the 5% band of ib_ota and of ib_thr
  let error_ota = abs(i(vsota) / i_ota - 1)
  let error_thr = abs(i(vsthr) / i_thr - 1)
  let t_ota = -1
  let t_thr = -1
  meas tran t_ota when error_ota=0.05 cross=last
  meas tran t_thr when error_thr=0.05 cross=last
  if t_ota < 0 | t_thr < 0
    let case_dead = 1
  end
  let t_case = t_ota
  if t_thr > t_case
    let t_case = t_thr
  end
  let t_case = t_case - t_ref
  if t_case < 0
    let t_case = 0
  end
  echo "case $case: ib_ota $&i_ota ib_cm $&i_cm ib_rect $&i_rect ib_thr $&i_thr, settled $&t_case s after the reference"

  * running worst, kept in shell variables because each tran opens a new plot
  let worst_so_far = $worst
  if t_case > worst_so_far
    set worst = "$&t_case"
  end
  if case_dead > 0
    set dead = 1
  end

  if $case = 1
    let i_pd = 1
    let i_vdda = 0
    meas tran i_pd avg i(vdd) from=1.5u to=1.95u
    meas tran i_vdda avg i(vdd) from=$&t_final to=$&t_end
    let value = i_ota * 1e6
    set i_final_ua = "$&value"
    let value = i_thr * 1e6
    set i_thr_ua = "$&value"
    let value = abs(i_pd) * 1e9
    set i_pd_na = "$&value"
    let value = (abs(i_vdda) - i_ota - i_cm - i_rect - i_thr) * 1e6
    set i_bias_ua = "$&value"
  end
end

* FIGURES
echo "i_final_ua = $i_final_ua"
echo "i_thr_ua = $i_thr_ua"
echo "i_pd_na = $i_pd_na"
echo "i_bias_ua = $i_bias_ua"
if $dead = 0
  let t_start_ns = $worst * 1e9
  echo "t_start_ns = $&t_start_ns"
else
  echo "bias dead or a measure failed, t_start_ns withheld"
end
.endc
