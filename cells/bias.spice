* Fielna bias, trim and power-down cell

.subckt bias vcc gnd iref pd trim0 trim1 trim2 trim3 vbias vfeed vcas g1 g2 g3

* control inverters
xipdp pdb pd vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xipdn pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xit0p trimb0 trim0 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xit0n trimb0 trim0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xit1p trimb1 trim1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xit1n trimb1 trim1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xit2p trimb2 trim2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xit2n trimb2 trim2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xit3p trimb3 trim3 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xit3n trimb3 trim3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* reference diode and copy
* Kept small (72 um2 a side) so that the iref line settles within a few ns of wake-up.
xmref1 iref iref vcc vcc sg13_hv_pmos w=18u l=1u ng=2 as=4.32p ad=4.32p ps=20u pd=20u
xmref2 iref iref vcc vcc sg13_hv_pmos w=18u l=1u ng=2 as=4.32p ad=4.32p ps=20u pd=20u
xmcopy1 ncopy iref vcc vcc sg13_hv_pmos w=18u l=1u ng=2 as=4.32p ad=4.32p ps=20u pd=20u
xmcopy2 ncopy iref vcc vcc sg13_hv_pmos w=18u l=1u ng=2 as=4.32p ad=4.32p ps=20u pd=20u
xmncopy ncopy ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u

* mirror line driver
* The DAC gates hold about 11 pF, which IREF alone needs over 100 ns to pull down
* after power-down. The line diode therefore runs at 4 IREF from four NMOS copies.
xmnbig1 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
xmnbig2 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
xmnbig3 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
xmnbig4 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
* 360u/2.5u, nine units wide, so that a 40u/2.5u unit carries IREF 4/9 (44.4 uA)
xmline mirror mirror vcc vcc sg13_hv_pmos w=360u l=2.5u ng=36 as=86.4p ad=86.4p ps=198u pd=198u

* DAC fixed units
* 100 um2 of gate gives about 0.3 % current mismatch a unit. Each unit is its own
* instance so that it draws its own mismatch.
xmu01 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu02 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu03 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu04 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu05 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu06 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu07 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu08 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu09 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu10 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu11 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu12 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu13 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu14 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu15 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu16 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu17 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu18 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu19 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu20 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu21 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu22 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu23 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu24 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu25 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu26 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu27 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu28 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmu29 sense mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u

* bit 0
xmb0_1 sense gate0 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u

* bit 1
xmb1_1 sense gate1 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb1_2 sense gate1 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u

* bit 2
xmb2_1 sense gate2 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb2_2 sense gate2 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb2_3 sense gate2 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb2_4 sense gate2 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u

* bit 3
xmb3_1 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_2 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_3 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_4 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_5 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_6 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_7 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmb3_8 sense gate3 vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u

* trim gate switches
* A unit is switched at its gate, to the mirror line or to vcc, so that its drain keeps the headroom.
xg0n mirror trim0 gate0 gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg0p gate0 trimb0 mirror vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg0u gate0 trim0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg1n mirror trim1 gate1 gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg1p gate1 trimb1 mirror vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg1u gate1 trim1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg2n mirror trim2 gate2 gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg2p gate2 trimb2 mirror vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg2u gate2 trim2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xg3n mirror trim3 gate3 gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg3p gate3 trimb3 mirror vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
xg3u gate3 trim3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* replica cascode
* quarter-scale copy of a stage: Nx=1 against Nx=4, four R_B units
xrb1 vfeed feed1 gnd rppd w=1u l=8u
xrb2 feed1 feed2 gnd rppd w=1u l=8u
xrb3 feed2 feed3 gnd rppd w=1u l=8u
xrb4 feed3 rbase gnd rppd w=1u l=8u
xqref rmid rbase gnd gnd npn13G2 Nx=1
* The CB base sits on vcas. The reference junction then runs within 1.1 % of a quarter
* of the stage current at every corner, so it needs no offset above vcas. Its VCE is
* only 0.25 to 0.35 V, which the model shows costs under 0.1 % of collector current.
xqcas sense vcas rmid gnd npn13G2 Nx=1

* loop compensation
* Miller capacitor from the sense node to the replica base, 1.2 pF, with 8.4 kohm in
* series for a zero near 16 MHz. The switch opens in power-down and the capacitor is
* parked at 0 V, close to its running voltage, so the replica base does not have to
* slew it through 8.4 kohm on wake-up.
xcsn sense pdb zero gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xcsp zero pd sense vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xrz zero comp gnd rppd w=1u l=32u
xcc comp rbase cap_cmim w=28u l=28u

* base-current buffer
* The sense PMOS adds the inversion that makes the loop negative, and its wide,
* weakly inverted gate holds the sense node one VSG below vcc (0.77 to 0.93 V),
* which is the DAC headroom.
xmsen ndrv sense vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
* 1:8 mirror, so the sense PMOS runs at a few tens of uA and its VSG stays low. A lower
* sense node forward-biases the replica CB junction, which adds a code-independent
* current to the replica and eats into the trim span (0.2 % at slow_hot with 1:4).
xmnd ndrv ndrv gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmnout vbias ndrv gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
* Standing pull-up of 3 IREF, well above the four base currents (about 110 uA at
* slow_hot and code 15), and fast enough to charge the stage decouplers on wake-up.
* It hangs on the small iref line so that vbias rises while the DAC line still settles,
* and the loop then tracks the DAC current up instead of catching an overshoot.
xmpu vbias iref vcc vcc sg13_hv_pmos w=108u l=1u ng=12 as=26p ad=26p ps=120u pd=120u

* vcas
xmhdr hdr pd vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=24p ad=24p ps=55u pd=55u
* about 350 ohm: 0.19 to 0.22 V below vcc with the sink and three CB base currents
xrcas hdr vcas gnd rppd w=5u l=6.5u
xmvr nsink mirror vcc vcc sg13_hv_pmos w=40u l=2.5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmns nsink nsink gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* nine times one unit current, 0.4 mA
xmsink vcas nsink gnd gnd sg13_hv_nmos w=36u l=2u ng=4 as=8.64p ad=8.64p ps=20u pd=20u

* power-down clamps
xpdref iref pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpdline mirror pdb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdsen sense pdb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdcopy ncopy pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdnd ndrv pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdns nsink pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdcc comp pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdvb vbias pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdvc vcas pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u


* speed monitor
* The monitor reads the base current of an Nx=1 device held at the replica's emitter density,
* which the kit ties to device speed, and turns it into one current for each stage's gain
* control: a fixed push less a copy of the base current. Each stage turns its current into
* the steer base's offset from vcas across 10 kohm. Until the base current is read, the push
* alone sets every stage to its largest loss.

* copy of the trim DAC at 1/18 scale, 89 uA at mid-scale, so that the push and the
* emitter current follow the trimmed current and not the reference spread
xmoc_fix ncp mirror vcc vcc sg13_hv_pmos w=64u l=2.5u ng=8 as=15.36p ad=15.36p ps=71.68u pd=71.68u
xmoc_b0 ncp gate0 vcc vcc sg13_hv_pmos w=2.2u l=2.5u ng=1 as=0.528p ad=0.528p ps=3.16u pd=3.16u
xmoc_b1 ncp gate1 vcc vcc sg13_hv_pmos w=4.4u l=2.5u ng=1 as=1.056p ad=1.056p ps=5.36u pd=5.36u
xmoc_b2 ncp gate2 vcc vcc sg13_hv_pmos w=8.8u l=2.5u ng=2 as=2.112p ad=2.112p ps=10.72u pd=10.72u
xmoc_b3 ncp gate3 vcc vcc sg13_hv_pmos w=17.6u l=2.5u ng=4 as=4.224p ad=4.224p ps=21.44u pd=21.44u
* wide and weakly inverted, to leave the emitter sink 0.3 V at 1.9 V and -20 C
xmon_d ncp ncp gnd gnd sg13_hv_nmos w=64u l=2u ng=16 as=15.36p ad=15.36p ps=79.36u pd=79.36u
xmon_e emon ncp gnd gnd sg13_hv_nmos w=64u l=2u ng=16 as=15.36p ad=15.36p ps=79.36u pd=79.36u
* the push, 29 uA a stage; its width is one of the two values of the map
xmon_a na ncp gnd gnd sg13_hv_nmos w=20.8u l=2u ng=1 as=4.992p ad=4.992p ps=21.76u pd=21.76u
* wide, because the push lands 0.1 to 0.3 V below vcc
xmop_a na na vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xmop_a1 g1 na vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xmop_a2 g2 na vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xmop_a3 g3 na vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
* speed sensor, at about the stage's collector-emitter voltage through a cascode on vcas.
* A collector on vcc gave weak avalanche and ten times the real beta at -20 C.
xqmon cmon bmon emon gnd npn13G2 Nx=1
xqmcas vcc vcas cmon gnd npn13G2 Nx=1
* base current read by a weakly inverted diode, so that the emitter keeps its headroom
xmop_b bmon bmon vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
* copy at 10 and 17.75 per stage, 177 times the base current in all: the map's second value
xmop_k kb bmon vcc vcc sg13_hv_pmos w=100u l=2u ng=10 as=24.0p ad=24.0p ps=109.6u pd=109.6u
xmon_k kb kb gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmon_k1 g1 kb gnd gnd sg13_hv_nmos w=35.5u l=4u ng=1 as=8.52p ad=8.52p ps=36.46u pd=36.46u
xmon_k2 g2 kb gnd gnd sg13_hv_nmos w=35.5u l=4u ng=1 as=8.52p ad=8.52p ps=36.46u pd=36.46u
xmon_k3 g3 kb gnd gnd sg13_hv_nmos w=35.5u l=4u ng=1 as=8.52p ad=8.52p ps=36.46u pd=36.46u

* power-down
* The copy DAC turns off with the mirror line and gate lines. The base-current reader
* is parked at vcc so that the monitor starts from no reading, which is the largest loss.
xpdmb bmon pdb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

.ends
