* op_core: operating point of the closed TIA core, SC path held at its settled level
.include benches/photodiode.spice
.include benches/vref.spice
.include benches/clocks.spice
.include benches/core_load.spice
.include netlist/tia_core.spice
.include benches/bias_feed.spice
.options method=gear reltol=1e-4 rshunt=1e10
.param imean=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vb vb 0 0.6
xref vref 0 vref_source
xclk phi1 phi1b phi2 phi2b clk vddd 0 bench_clocks

* CONTROL
vpd pdsrc 0 0
xbpd pd pdsrc vddd 0 sg13g2_buf_1
vrst rstsrc 0 0
xbrst cmrst rstsrc vddd 0 sg13g2_buf_1
xfeed vdda 0 pd ib_ota ib_cm bias_feed

* HELD NODE
* As in the loop benches: a choke ties cmc_sc to the level that the running SC path settles to.
bhold hold 0 v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vref)
lhold cmc_sc hold 1meg

* CORE WITH ITS LOOPS CLOSED, ON A SUPPLY OF ITS OWN
vcore vdda vcore 0
xpd inp inn 0 photodiode amp=0
imean inp 0 {imean}
xdut vcore 0 pd inp inn outp outn inp inn outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm tia_core_open
xload outp outn 0 vb core_load

.control
set num_threads=1
foreach level 0 1u
  alterparam imean = $level
  reset
  op
  set tag = dark
  if $level = 1u
    set tag = lit
  end
  let src_v = v(xdut.x1.src)
  echo "src_v_$tag = $&src_v"
  let foldp_v = v(xdut.x1.foldp)
  echo "foldp_v_$tag = $&foldp_v"
  let foldn_v = v(xdut.x1.foldn)
  echo "foldn_v_$tag = $&foldn_v"
  let outp_v = v(outp)
  echo "outp_v_$tag = $&outp_v"
  let outn_v = v(outn)
  echo "outn_v_$tag = $&outn_v"
  let vcn_v = v(xdut.x1.vcn)
  echo "vcn_v_$tag = $&vcn_v"
  let vcp_v = v(xdut.x1.vcp)
  echo "vcp_v_$tag = $&vcp_v"
  let vbn_v = v(vbn)
  echo "vbn_v_$tag = $&vbn_v"
  let cmc_sc_v = v(cmc_sc)
  echo "cmc_sc_v_$tag = $&cmc_sc_v"
  let cmc_ct_v = v(xdut.cmc_ct)
  echo "cmc_ct_v_$tag = $&cmc_ct_v"
  let i_core_ua = i(vcore) * 1e6
  echo "i_core_ua_$tag = $&i_core_ua"
  let id_tail = abs(@n.xdut.x1.xm5.nsg13_lv_pmos[ids]) * 1e6
  let id_in = abs(@n.xdut.x1.xm1.nsg13_lv_pmos[ids]) * 1e6
  let id_top = abs(@n.xdut.x1.xm20.nsg13_lv_pmos[ids]) * 1e6
  let id_sc = abs(@n.xdut.x1.xm23.nsg13_lv_nmos[ids]) * 1e6
  let id_ct = abs(@n.xdut.x1.xm24.nsg13_lv_nmos[ids]) * 1e6
  let id_rep = abs(@n.xdut.x1.xm12.nsg13_lv_nmos[ids]) * 1e6
  let gm_in = @n.xdut.x1.xm1.nsg13_lv_pmos[gm] * 1e3
  echo "id_tail_ua_$tag = $&id_tail"
  echo "id_in_ua_$tag = $&id_in"
  echo "id_top_ua_$tag = $&id_top"
  echo "id_sink_sc_ua_$tag = $&id_sc"
  echo "id_sink_ct_ua_$tag = $&id_ct"
  echo "id_replica_ua_$tag = $&id_rep"
  echo "gm_in_ms_$tag = $&gm_in"
  let vds_tail = abs(@n.xdut.x1.xm5.nsg13_lv_pmos[vds]) * 1e3
  let vdsat_tail = abs(@n.xdut.x1.xm5.nsg13_lv_pmos[vdss]) * 1e3
  let vds_top = abs(@n.xdut.x1.xm20.nsg13_lv_pmos[vds]) * 1e3
  let vdsat_top = abs(@n.xdut.x1.xm20.nsg13_lv_pmos[vdss]) * 1e3
  let vds_ncas_p = @n.xdut.x1.xm22.nsg13_lv_nmos[vds] * 1e3
  let vds_ncas_n = @n.xdut.x1.xm32.nsg13_lv_nmos[vds] * 1e3
  let vdsat_ncas = @n.xdut.x1.xm22.nsg13_lv_nmos[vdss] * 1e3
  let vds_sink = @n.xdut.x1.xm23.nsg13_lv_nmos[vds] * 1e3
  let vdsat_sink = @n.xdut.x1.xm23.nsg13_lv_nmos[vdss] * 1e3
  let vds_rcas = @n.xdut.x1.xm17.nsg13_lv_nmos[vds] * 1e3
  let vdsat_rcas = @n.xdut.x1.xm17.nsg13_lv_nmos[vdss] * 1e3
  echo "tail_vds_mv_$tag = $&vds_tail"
  echo "tail_vdsat_mv_$tag = $&vdsat_tail"
  echo "top_vds_mv_$tag = $&vds_top"
  echo "top_vdsat_mv_$tag = $&vdsat_top"
  echo "ncas_outp_vds_mv_$tag = $&vds_ncas_p"
  echo "ncas_outn_vds_mv_$tag = $&vds_ncas_n"
  echo "ncas_vdsat_mv_$tag = $&vdsat_ncas"
  echo "sink_vds_mv_$tag = $&vds_sink"
  echo "sink_vdsat_mv_$tag = $&vdsat_sink"
  echo "replica_cascode_vds_mv_$tag = $&vds_rcas"
  echo "replica_cascode_vdsat_mv_$tag = $&vdsat_rcas"
end
.endc
.end
