Fielna bias headroom at codes 15 and 8
.include cells/fielna.spice
.param code=15
.param supply={vdd}

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {supply})
rin rfin 0 50
rout rfout 0 50

vpd pdin 0 0
rpd pdin pd 1k
iref irefs 0 pwl(0 0 20n 0 30n {100u*iref_spread})
viref iref irefs 0

vt0 tin0 0 {supply*(code-2*floor(code/2))}
vt1 tin1 0 {supply*(floor(code/2)-2*floor(code/4))}
vt2 tin2 0 {supply*(floor(code/4)-2*floor(code/8))}
vt3 tin3 0 {supply*floor(code/8)}
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

xdut rfin rfout vcc 0 iref pd trim0 trim1 trim2 trim3 fielna

.option method=gear
.control
* Code 15 at the corner's supply carries the most current, so its figures are the
* worst case and are printed plainly. Code 8 is printed with the suffix _c8, and
* code 15 at 1.9 V (run 19), the least headroom, with the suffix _1v9.
* Branch currents come from the bench's own sources, the HBT probes and the drops on
* named nodes, which an extracted bias cell keeps. Its MOS devices are renumbered.
foreach run 15 8 19
  if $run = 19
    alterparam code = 15
    alterparam supply = 1.9
  else
    alterparam code = $run
  end
  reset
  save all @q.xdut.xbias.xqref.qnpn13g2[ic] @q.xdut.xbias.xqcas.qnpn13g2[ic] @q.xdut.xbias.xqv2.qnpn13g2[ie] @q.xdut.xbias.xqmon.qnpn13g2[ie]
  * 1.5 us, because the summed-current servo settles in about 1 us from power-on
  tran 0.1n 1500n 0 10n uic
  let last = length(time) - 1
  let vcc_v = v(vcc)[last]

  * stage devices: VCE, and collector-base bias (positive is forward)
  let vce_cb1_v = v(xdut.coll1)[last] - v(xdut.mid1)[last]
  let vce_cb2_v = v(xdut.coll2)[last] - v(xdut.xs2.mid)[last]
  let vce_cb3_v = v(xdut.coll3)[last] - v(xdut.xs3.mid)[last]
  let vce_cb_max_v = max(vce_cb1_v, max(vce_cb2_v, vce_cb3_v))
  let vce_ce1_v = v(xdut.mid_ce1)[last] - v(xdut.emitter1)[last]
  let vce_ce2_v = v(xdut.xs2.mid)[last] - v(xdut.gnd_rf2)[last]
  let vce_ce3_v = v(xdut.xs3.mid)[last] - v(xdut.gnd_rf3)[last]
  let vce_ce_min_v = min(vce_ce1_v, min(vce_ce2_v, vce_ce3_v))
  let vbc_ce1_v = v(xdut.b1)[last] - v(xdut.mid_ce1)[last]
  let vbc_ce2_v = v(xdut.b2)[last] - v(xdut.xs2.mid)[last]
  let vbc_ce3_v = v(xdut.b3)[last] - v(xdut.xs3.mid)[last]
  let vbc_ce_max_v = max(vbc_ce1_v, max(vbc_ce2_v, vbc_ce3_v))
  let vbc_cb1_v = v(xdut.xs1.base_cb)[last] - v(xdut.coll1)[last]
  let vbc_cb2_v = v(xdut.xs2.base_cb)[last] - v(xdut.coll2)[last]
  let vbc_cb3_v = v(xdut.xs3.base_cb)[last] - v(xdut.coll3)[last]
  let vbc_cb_max_v = max(vbc_cb1_v, max(vbc_cb2_v, vbc_cb3_v))

  * bias sources
  let vsd_dac_v = vcc_v - v(xdut.xbias.dac)[last]
  let vsd_replica_feed_v = vcc_v - v(xdut.xbias.sense)[last]
  let vsd_vcas_v = vcc_v - v(xdut.xbias.hdr)[last]
  let vsd_pullup_v = vcc_v - v(xdut.vbias)[last]
  let vds_buffer_v = v(xdut.vbias)[last]
  let vds_dac_copy_v = v(xdut.xbias.ref)[last]
  let vds_servo_pair_v = v(xdut.xbias.x1)[last] - v(xdut.xbias.tail)[last]
  let vsd_servo_cascode_v = v(xdut.xbias.x2)[last] - v(xdut.xbias.aout)[last]
  let vds_servo_steer_v = v(xdut.xbias.rbase)[last] - v(xdut.xbias.steer)[last]
  let vce_ref_cb_v = v(xdut.xbias.sense)[last] - v(xdut.xbias.rmid)[last]
  let vce_ref_ce_v = v(xdut.xbias.rmid)[last]
  let vcas_drop_v = vcc_v - v(xdut.vcas)[last]
  let sense_drop_v = vcc_v - v(xdut.vstage)[last]
  let servo_balance_v = v(xdut.xbias.servo)[last] - v(xdut.xbias.ymid)[last]

  * branch currents
  let istage = abs(i(l.xdut.xret1.lvcc)[last]) + abs(i(l.xdut.xret2.lvcc)[last]) + abs(i(l.xdut.xret3.lvcc)[last])
  let isup = -i(vsup)[last]
  let i_stage_ma = istage * 1e3
  let i_bias_ma = (isup - istage) * 1e3
  let i_iref_ma = 1e3 * i(viref)[last]
  * The DAC copy runs through 28 reference units, each taken at the resistance that
  * the sense drop and the stage current give for one of the 7 sense units.
  let r_unit = 7 * sense_drop_v / istage
  let idaccopy = (vcc_v - v(xdut.xbias.ref)[last]) / (28 * r_unit)
  let i_dac_copy_ma = 1e3 * idaccopy
  let ireplica = @q.xdut.xbias.xqref.qnpn13g2[ic][last]
  let i_replica_ma = 1e3 * @q.xdut.xbias.xqcas.qnpn13g2[ic][last]
  let i_vcas_stack_ma = 1e3 * abs(@q.xdut.xbias.xqv2.qnpn13g2[ie][last])
  let i_monitor_ma = 1e3 * abs(@q.xdut.xbias.xqmon.qnpn13g2[ie][last])
  * the mirror lines, the DAC, the buffer, the servo amplifier and the logic
  let i_rest_ma = i_bias_ma - i_iref_ma - i_dac_copy_ma - i_replica_ma - i_vcas_stack_ma - i_monitor_ma

  * Design ratios: 48 from three stages of four emitters at four times the replica's
  * density, 196 from the sense resistors' units. The servo ratio comes to the sense
  * drop over the reference drop.
  let stage_ratio = istage / (48 * ireplica)
  let servo_ratio = istage / (196 * idaccopy)

  if $run = 15
    print vce_cb_max_v vce_cb1_v vce_cb2_v vce_cb3_v vce_ce_min_v vce_ce1_v vce_ce2_v vce_ce3_v
    print vbc_ce_max_v vbc_ce1_v vbc_ce2_v vbc_ce3_v vbc_cb_max_v vbc_cb1_v vbc_cb2_v vbc_cb3_v
    print vsd_dac_v vsd_replica_feed_v vsd_vcas_v vsd_pullup_v vds_buffer_v vds_dac_copy_v
    print vds_servo_pair_v vsd_servo_cascode_v vds_servo_steer_v vce_ref_cb_v vce_ref_ce_v
    print vcas_drop_v sense_drop_v servo_balance_v
    print i_stage_ma i_bias_ma i_iref_ma i_dac_copy_ma i_replica_ma i_vcas_stack_ma i_monitor_ma
    print i_rest_ma stage_ratio servo_ratio
  end
  if $run = 8
    let i_stage_ma_c8 = i_stage_ma
    let i_bias_ma_c8 = i_bias_ma
    let i_iref_ma_c8 = i_iref_ma
    let i_dac_copy_ma_c8 = i_dac_copy_ma
    let i_replica_ma_c8 = i_replica_ma
    let i_vcas_stack_ma_c8 = i_vcas_stack_ma
    let i_monitor_ma_c8 = i_monitor_ma
    let i_rest_ma_c8 = i_rest_ma
    let stage_ratio_c8 = stage_ratio
    let servo_ratio_c8 = servo_ratio
    let vbc_ce_max_v_c8 = vbc_ce_max_v
    let vbc_cb_max_v_c8 = vbc_cb_max_v
    print i_stage_ma_c8 i_bias_ma_c8 i_iref_ma_c8 i_dac_copy_ma_c8 i_replica_ma_c8 i_vcas_stack_ma_c8
    print i_monitor_ma_c8 i_rest_ma_c8 stage_ratio_c8 servo_ratio_c8
    print vbc_ce_max_v_c8 vbc_cb_max_v_c8
  end
  if $run = 19
    let vbc_ce_max_v_1v9 = vbc_ce_max_v
    let vbc_ce1_v_1v9 = vbc_ce1_v
    let vbc_ce2_v_1v9 = vbc_ce2_v
    let vbc_ce3_v_1v9 = vbc_ce3_v
    let vbc_cb_max_v_1v9 = vbc_cb_max_v
    let vbc_cb1_v_1v9 = vbc_cb1_v
    let vbc_cb2_v_1v9 = vbc_cb2_v
    let vbc_cb3_v_1v9 = vbc_cb3_v
    let vce_cb_min_v_1v9 = min(vce_cb1_v, min(vce_cb2_v, vce_cb3_v))
    let vce_ce_min_v_1v9 = vce_ce_min_v
    let vsd_dac_v_1v9 = vsd_dac_v
    let vsd_vcas_v_1v9 = vsd_vcas_v
    let sense_drop_v_1v9 = sense_drop_v
    let servo_ratio_1v9 = servo_ratio
    print vbc_ce_max_v_1v9 vbc_ce1_v_1v9 vbc_ce2_v_1v9 vbc_ce3_v_1v9 vbc_cb_max_v_1v9 vbc_cb1_v_1v9 vbc_cb2_v_1v9 vbc_cb3_v_1v9
    print vce_cb_min_v_1v9 vce_ce_min_v_1v9 vsd_dac_v_1v9 vsd_vcas_v_1v9 sense_drop_v_1v9 servo_ratio_1v9
  end
end
.endc
.end
