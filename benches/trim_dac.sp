Fielna stage current over the trim codes
.include cells/fielna.spice
.param code=0

* supply ramped over 20 ns to spare the start-up a step of vdd
vsup vcc 0 pwl(0 0 20n {vdd})
rin rfin 0 50
rout rfout 0 50

vpd pdin 0 0
rpd pdin pd 1k
iref iref 0 pwl(0 0 20n 0 30n {100u*iref_spread})

vt0 tin0 0 {vdd*(code-2*floor(code/2))}
vt1 tin1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 tin2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 tin3 0 {vdd*floor(code/8)}
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

xdut rfin rfout vcc 0 iref pd trim0 trim1 trim2 trim3 fielna

.option method=gear
.control
* alterparam keeps the netlist and its mismatch draw, and changes only the trim sources
let istage = vector(16)
let k = 0
repeat 16
  alterparam code = $&k
  reset
  * 1.5 us, because the summed-current servo settles in about 1 us from power-on
  tran 0.1n 1500n 0 10n uic
  let last = length(time) - 1
  * each stage's supply feed, which carries its steered current too
  let const.istage[k] = abs(i(l.xdut.xret1.lvcc)[last]) + abs(i(l.xdut.xret2.lvcc)[last]) + abs(i(l.xdut.xret3.lvcc)[last])
  let k = k + 1
end

setplot new
let code = vector(16)
let stage_current = const.istage
setscale code
wrdata trim.txt stage_current
print stage_current
.endc
.end
