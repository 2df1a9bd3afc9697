* op_rectifier: operating point of the rectifier with no tone, on the receiver's own bias and threshold string
.include benches/detector_parts.spice
.options method=gear reltol=1e-4

* SUPPLIES AND CONTROL
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrect vdda vrect 0
vpd pdn 0 pulse(0 {vddd} 20n 0.2n 0.2n 1 2)
xipd pd pdn vddd 0 sg13g2_inv_1
vst stn 0 pulse(0 {vddd} 300n 0.2n 0.2n 1 2)
xist settle stn vddd 0 sg13g2_inv_1
xthr0 thr0 vddd 0 sg13g2_tielo
xthr1 thr1 vddd 0 sg13g2_tielo
xthr2 thr2 vddd 0 sg13g2_tiehi

* RECTIFIER, ITS OWN SUPPLY SENSED
xsrc tp tn 0 tia_source amp=0
xbias vdda 0 pd ib_ota ib_cm ib_rect ib_thr bias
xota ib_ota ib_ota vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr vdda 0 pd thr0 thr1 thr2 vthp vthn ib_thr threshold
xdut vrect 0 pd tp tn vthp vthn settle env env_ref ib_rect rectifier

.control
set num_threads=1
save all @n.xdut.xmst1.nsg13_lv_nmos[vdss] @n.xdut.xmsd1.nsg13_lv_nmos[vdss] @n.xdut.xmsd3.nsg13_lv_nmos[vdss] @n.xdut.xmsd1.nsg13_lv_nmos[gm] @n.xdut.xmsd1.nsg13_lv_nmos[ids] @n.xdut.xmsa.nsg13_lv_nmos[gm] @n.xdut.xmsa.nsg13_lv_nmos[ids]
tran 0.5n 1.5u
let vb_v = v(xdut.vb)
let coupled_v = v(xdut.cp)
let mid_v = v(xdut.mid)
let preamp_cm_v = (v(xdut.sig_op) + v(xdut.sig_on)) / 2
let preamp_tail_vds_mv = v(xdut.sig_t) * 1e3
let pair_vds_mv = (v(vrect) - v(xdut.sig_s)) * 1e3
let detector_tail_vds_mv = v(xdut.sig_s) * 1e3
let env_v = v(env)
let env_ref_v = v(env_ref)
let env_diff_mv = (v(env) - v(env_ref)) * 1e3
let vt_mv = (v(vthp) - v(vthn)) * 1e3
let i_rect_ua = i(vrect) * 1e6
let preamp_tail_vdsat_mv = @n.xdut.xmst1.nsg13_lv_nmos[vdss] * 1e3
let pair_vdsat_mv = @n.xdut.xmsd1.nsg13_lv_nmos[vdss] * 1e3
let detector_tail_vdsat_mv = @n.xdut.xmsd3.nsg13_lv_nmos[vdss] * 1e3
let pair_gm_id = @n.xdut.xmsd1.nsg13_lv_nmos[gm] / @n.xdut.xmsd1.nsg13_lv_nmos[ids]
let preamp_gm_id = @n.xdut.xmsa.nsg13_lv_nmos[gm] / @n.xdut.xmsa.nsg13_lv_nmos[ids]
foreach name vb_v coupled_v mid_v preamp_cm_v preamp_tail_vds_mv preamp_tail_vdsat_mv pair_vds_mv pair_vdsat_mv detector_tail_vds_mv detector_tail_vdsat_mv pair_gm_id preamp_gm_id env_v env_ref_v env_diff_mv vt_mv i_rect_ua
  meas tran level avg $name from=1.2u to=1.4u
  echo "$name" = "$&level"
end
.endc
.end
