Fielna bias cell alone, DAC headroom and supply current at code 8
* The cell drives only its own replica here: vfeed is tied to vbias as in the top level.

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
vpd pdin 0 0
rpd pdin pd 1k
iref iref 0 pwl(0 0 20n 0 30n {100u*iref_spread})

* code 8
vt0 tin0 0 0
vt1 tin1 0 0
vt2 tin2 0 0
vt3 tin3 0 {vdd}
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

xdut vcc 0 iref pd trim0 trim1 trim2 trim3 vbias vbias vcas vstage g1 g2 g3 bias

* the stages' summed current through the sense resistor, and each gain output into 10 kohm at vcas
istage vstage 0 20m
rg1 g1 vcas 10k
rg2 g2 vcas 10k
rg3 g3 vcas 10k

.option method=gear
.control
* uic, because an operating point with the HBTs off stalls on self-heating
tran 0.1n 300n 0 10n uic
let vsd = v(vcc) - v(xdut.sense)
let isup = -i(vsup)
meas tran dac_vsd_v avg vsd from=250n to=300n
meas tran isup_a avg isup from=250n to=300n
let idd_ma = isup_a * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
