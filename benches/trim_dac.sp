Fielna stage and supply current over the trim codes, one stepped transient
.include cells/fielna.spice

* the code steps of the tester's sweep (LEAD_TIME and CODE_TIME in fielna/spice.py)
.param lead_time=800n code_time=600n

* supply and reference ramped over 20 ns to spare the start-up a step
vsup vcc 0 pwl(0 0 20n {vdd})
iref iref 0 pwl(0 0 20n {100u*iref_spread})
rin rfin 0 50
rout rfout 0 50

vpd pdin 0 0
rpd pdin pd 1k

* bit b rises at code 2^b and toggles every 2^b codes, with 1 ns edges
vt0 tin0 0 pulse(0 {vdd} {lead_time+code_time} 1n 1n {code_time-1n} {2*code_time})
vt1 tin1 0 pulse(0 {vdd} {lead_time+2*code_time} 1n 1n {2*code_time-1n} {4*code_time})
vt2 tin2 0 pulse(0 {vdd} {lead_time+4*code_time} 1n 1n {4*code_time-1n} {8*code_time})
vt3 tin3 0 pulse(0 {vdd} {lead_time+8*code_time} 1n 1n {8*code_time-1n} {16*code_time})
rt0 tin0 trim0 1k
rt1 tin1 trim1 1k
rt2 tin2 trim2 1k
rt3 tin3 trim3 1k

xdut rfin rfout vcc 0 iref pd trim0 trim1 trim2 trim3 fielna

* the tester sweep's options, so that the supply current here is the one it reads
.option method=gear rshunt=1e12
.control
save i(vsup) i(l.xdut.xret1.lvcc) i(l.xdut.xret2.lvcc) i(l.xdut.xret3.lvcc)
* from zero with uic: an operating point with the HBTs off stalls on self-heating
tran 0.5n 10.4u 0 10n uic
* each stage's supply feed, which carries its steered current too
let istage = abs(i(l.xdut.xret1.lvcc)) + abs(i(l.xdut.xret2.lvcc)) + abs(i(l.xdut.xret3.lvcc))
let isupply = -i(vsup)
wrdata trim.txt istage isupply
.endc
.end
