Stage 1 cascode alone: CE base current at the stage current
* The emitter current is forced, so the base current reads the device's beta at the corner.
* Inductors stand for the supply stub, the base stub, the CB-base path and the mid-node line,
* which are shorts at DC.
vcc vcc 0 {vdd}
vcas vcas 0 {vdd-0.2}
vbias vbias 0 1.0
* G held off, with the current of its 10 kohm tie to VCAS read apart from the CB base current
vgain vgain 0 0
ie gnd_rf 0 6.5m
lsup out supply 10p
lbase feed in 10p
lcbb cbb cbd 10p
lmid mid_ce mid 10p
rtank_a tank_a 0 1meg
rtank_b tank_b 0 1meg
rin_tank_a in_tank_a 0 1meg
rin_tank_b in_tank_b 0 1meg

xdut in out in_tank_a in_tank_b tank_a tank_b feed supply vcc cbb cbd vbias vcas vgain gnd_rf 0 0 0 0 mid_ce mid cascode_in

.control
op
let ib_ua = -i(vbias) * 1e6
let ib_cb_ua = (-i(vcas) - i(vgain)) * 1e6
let vce_ce_v = v(mid_ce) - v(gnd_rf)
print ib_ua ib_cb_ua vce_ce_v
.endc
.end
