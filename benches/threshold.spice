* threshold string voltage against code and common mode, fed by the bias block

.param code0=0 code1=0 code2=1 vcm=0.55 pdlevel=0
.csparam vdigital={vddd}
* both ties in series against one string unit, for the ideal code 0 to code 7 ratio
.csparam tie_units={16*thr_tie*(thr_current - thr_vt_code4/(2*thr_tie))/thr_vt_code4}
.csparam r0_units={thr_r0_units}
.csparam r7_units={thr_r0_units + 7*thr_r1_units}

* SUPPLIES
* the threshold block has its own vdda source so that its current can be read alone
vdd vdda 0 {vdd}
vthr vdda_thr 0 {vdd}
vdig vdig 0 {vddd}

* CONTROLS
vpd pdin 0 pwl(0 {vddd} 100n {vddd} 101n {pdlevel*vddd})
vc0 c0in 0 {code0*vddd}
vc1 c1in 0 {code1*vddd}
vc2 c2in 0 {code2*vddd}
xb0 pd pdin vdig 0 sg13g2_buf_1
xb1 thr0 c0in vdig 0 sg13g2_buf_1
xb2 thr1 c1in vdig 0 sg13g2_buf_1
xb3 thr2 c2in vdig 0 sg13g2_buf_1

* BIAS
xbias vdda 0 pd ota cm rect ib bias
xlota ota ota vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcm cm cm vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlrect rect rect vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DEVICE UNDER TEST
xdut vdda_thr 0 pd thr0 thr1 thr2 vthp vthn ib threshold

* COMMON-MODE TIES
* stand-in of the rectifier's input network, 100 kohm rppd from each side to the bench common mode
xtp vthp ncm 0 rppd w=0.5u l=196.66u
xtn vthn ncm 0 rppd w=0.5u l=196.66u
rcm ncm ncms 1k
vcm ncms 0 {vcm}

.options method=gear reltol=1e-4
.save v(vthp) v(vthn) i(vthr)

.control
set num_threads=1
set failed = 0

* RUNS
* code, common mode and pd for each run; run 6 holds pd high, runs 7 to 11 fill in the other codes
foreach run 1 2 3 4 5 6 7 8 9 10 11
  if $run = 1
    alterparam code0 = 0
    alterparam code1 = 0
    alterparam code2 = 1
    alterparam vcm = 0.55
  end
  if $run = 2
    alterparam vcm = 0.3
  end
  if $run = 3
    alterparam vcm = 0.8
  end
  if $run = 4
    alterparam vcm = 0.55
    alterparam code2 = 0
  end
  if $run = 5
    alterparam code0 = 1
    alterparam code1 = 1
    alterparam code2 = 1
  end
  if $run = 6
    alterparam pdlevel = 1
  end
  if $run = 7
    alterparam pdlevel = 0
    alterparam code1 = 0
    alterparam code2 = 0
  end
  if $run = 8
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $run = 9
    alterparam code0 = 1
  end
  if $run = 10
    alterparam code0 = 1
    alterparam code1 = 0
    alterparam code2 = 1
  end
  if $run = 11
    alterparam code0 = 0
    alterparam code1 = 1
  end
  reset
  tran 0.5n 1.5u 0 10n
  let vt = -1
  let supply = 1
  let string = v(vthp) - v(vthn)
  meas tran vt avg string from=1.4u to=1.5u
  meas tran supply avg i(vthr) from=1.4u to=1.5u
  if vt = -1 | supply = 1
    set failed = 1
  end
  let value = vt * 1e3
  set vt_$run = "$&value"
  let value = abs(supply) * 1e9
  set i_$run = "$&value"
end

* FIGURES
if $failed = 0
  echo "vt_code4_mv = $vt_1"
  echo "vt_code0_mv = $vt_4"
  echo "vt_code7_mv = $vt_5"
  echo "vt_code1_mv = $vt_7"
  echo "vt_code2_mv = $vt_8"
  echo "vt_code3_mv = $vt_9"
  echo "vt_code5_mv = $vt_10"
  echo "vt_code6_mv = $vt_11"
  compose common_mode values $vt_1 $vt_2 $vt_3
  let spread = (vecmax(common_mode) - vecmin(common_mode)) / $vt_1 * 100
  echo "vt_cm_spread_pct = $&spread"
  echo "i_pd_na = $i_6"
  * code 7 has every switch open, so it gives I_thr for the code 0 prediction
  let ratio = (r0_units / (1 + r0_units / tie_units)) / (r7_units / (1 + r7_units / tie_units))
  let switch_error = abs($vt_4 / ($vt_5 * ratio) - 1) * 100
  echo "vt_switch_error_pct = $&switch_error"
  let active = $i_1 / 1000
  echo "i_active_ua = $&active"
else
  echo "a measure failed, no threshold figures"
end
.endc
