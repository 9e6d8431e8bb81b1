* Fielna bias, trim and power-down cell

.subckt bias vcc gnd iref pd trim0 trim1 trim2 trim3 vbias vfeed vcas vcas_sense vstage g1 g2 g3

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
* For about 60 ns after wake-up a second IREF drives the copy line, whose NMOS gates
* would take IREF alone about 30 ns to charge, and the line diodes pull the DAC line
* down at twice their running current.
xmcopyk ncopyk iref vcc vcc sg13_hv_pmos w=36u l=1u ng=4 as=8.64p ad=8.64p ps=40u pd=40u
xmcopys ncopy kickb ncopyk vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmncopy ncopy ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u

* second copy line
* It biases the servo amplifier and the steer tail, which must not see the kick.
xmcopy3 ncopy2 iref vcc vcc sg13_hv_pmos w=18u l=1u ng=2 as=4.32p ad=4.32p ps=20u pd=20u
xmncopy2 ncopy2 ncopy2 gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdcopy2 ncopy2 pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* mirror line driver
* The DAC gates hold about 11 pF, which IREF alone needs over 100 ns to pull down
* after power-down. The line diode runs at 2 IREF from two NMOS copies.
xmnbig1 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
xmnbig2 mirror ncopy gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
* 360u/5u, eighteen units wide, so that a unit carries IREF/9 (11.1 uA)
xmline mirror mirror vcc vcc sg13_hv_pmos w=360u l=5u ng=36 as=86.4p ad=86.4p ps=198u pd=198u

* DAC fixed units
* 20u/5u, 100 um2 of gate for about 0.3 % current mismatch a unit, at a quarter of
* the density of a 40u/2.5u unit. Each unit is its own instance so that it draws its
* own mismatch.
xmu01 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu02 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu03 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu04 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu05 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu06 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu07 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu08 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu09 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu10 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu11 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu12 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu13 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu14 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu15 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu16 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu17 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu18 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu19 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu20 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu21 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu22 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu23 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu24 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu25 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu26 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu27 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu28 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmu29 dac mirror vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

* bit 0
xmb0_1 dac gate0 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

* bit 1
xmb1_1 dac gate1 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb1_2 dac gate1 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

* bit 2
xmb2_1 dac gate2 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb2_2 dac gate2 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb2_3 dac gate2 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb2_4 dac gate2 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

* bit 3
xmb3_1 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_2 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_3 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_4 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_5 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_6 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_7 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmb3_8 dac gate3 vcc vcc sg13_hv_pmos w=20u l=5u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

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

* DAC copy for the servo
* The DAC current is turned round in four NMOS units, and a fifth unit draws a quarter
* of it from vcc through the reference resistor. The copy's own mismatch is a gain
* error, which the trim takes out. 4u long, so that the copy at 1.9 V of VDS stays
* within about 1 % of the diodes.
xmdd1 dac dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmdd2 dac dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmdd3 dac dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmdd4 dac dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmdc ref dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u

* sense resistors
* Equal 10u/10u rsil units (8.35 ohm), so that their ratio holds over corners and
* temperature. Seven in parallel carry the stages' summed current (24 mV at 19.9 mA),
* and twenty-eight in series carry the DAC copy, so the servo holds the stages at
* 49 times the DAC current.
xrs1 vcc vstage gnd rsil w=10u l=10u
xrs2 vcc vstage gnd rsil w=10u l=10u
xrs3 vcc vstage gnd rsil w=10u l=10u
xrs4 vcc vstage gnd rsil w=10u l=10u
xrs5 vcc vstage gnd rsil w=10u l=10u
xrs6 vcc vstage gnd rsil w=10u l=10u
xrs7 vcc vstage gnd rsil w=10u l=10u
* The sense resistor puts 1.2 ohm in the supply feed that the three stages share, which
* coupled them in band (S21 fell 5 dB at the band edge). This MIM takes vstage back to
* ground at RF. Its 44 um height keeps the bias cell within its area budget.
xcvs vstage gnd cap_cmim w=56.3u l=44.4u
xrr01 vcc rr01 gnd rsil w=10u l=10u
xrr02 rr01 rr02 gnd rsil w=10u l=10u
xrr03 rr02 rr03 gnd rsil w=10u l=10u
xrr04 rr03 rr04 gnd rsil w=10u l=10u
xrr05 rr04 rr05 gnd rsil w=10u l=10u
xrr06 rr05 rr06 gnd rsil w=10u l=10u
xrr07 rr06 rr07 gnd rsil w=10u l=10u
xrr08 rr07 rr08 gnd rsil w=10u l=10u
xrr09 rr08 rr09 gnd rsil w=10u l=10u
xrr10 rr09 rr10 gnd rsil w=10u l=10u
xrr11 rr10 rr11 gnd rsil w=10u l=10u
xrr12 rr11 rr12 gnd rsil w=10u l=10u
xrr13 rr12 rr13 gnd rsil w=10u l=10u
xrr14 rr13 rr14 gnd rsil w=10u l=10u
xrr15 rr14 rr15 gnd rsil w=10u l=10u
xrr16 rr15 rr16 gnd rsil w=10u l=10u
xrr17 rr16 rr17 gnd rsil w=10u l=10u
xrr18 rr17 rr18 gnd rsil w=10u l=10u
xrr19 rr18 rr19 gnd rsil w=10u l=10u
xrr20 rr19 rr20 gnd rsil w=10u l=10u
xrr21 rr20 rr21 gnd rsil w=10u l=10u
xrr22 rr21 rr22 gnd rsil w=10u l=10u
xrr23 rr22 rr23 gnd rsil w=10u l=10u
xrr24 rr23 rr24 gnd rsil w=10u l=10u
xrr25 rr24 rr25 gnd rsil w=10u l=10u
xrr26 rr25 rr26 gnd rsil w=10u l=10u
xrr27 rr26 rr27 gnd rsil w=10u l=10u
xrr28 rr27 ref gnd rsil w=10u l=10u

* servo error amplifier
* NMOS pair folded into PMOS cascodes, with rppd tops. The inputs sit 24 mV below
* vcc, which leaves no room for a PMOS pair or for PMOS mirror loads under an NMOS
* pair. 8000 um2 a side gives about 0.08 mV of VT mismatch a device. The pair is wide
* and weakly inverted, because at 400u/20u its gate capacitance on the tail took
* several hundred ns to settle after wake-up.
xmea1 x1 vstage tail gnd sg13_hv_nmos w=1600u l=5u ng=64 as=384p ad=384p ps=1680u pd=1680u
xmea2 x2 ref tail gnd sg13_hv_nmos w=1600u l=5u ng=64 as=384p ad=384p ps=1680u pd=1680u
* 2 IREF/5. The gate area stays that of the first 12u/8u tail, because more gate on
* ncopy2 slowed the line after release and the monitor's kick then left its reader short.
xmet tail ncopy2 gnd gnd sg13_hv_nmos w=12u l=4u ng=1 as=2.88p ad=2.88p ps=12.96u pd=12.96u
* 12.5 kohm, 0.5 V at the pair's and the fold's 20 uA each, which puts a cascode's
* VT mismatch at the input divided by about 7. The cascodes are wide and weakly
* inverted, so that most of a change in the pair's current goes into the fold.
xrt1 vcc x1 gnd rppd w=2u l=94u
xrt2 vcc x2 gnd rppd w=2u l=94u
xmec1 y1 vpc x1 vcc sg13_hv_pmos w=40u l=5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xmec2 aout vpc x2 vcc sg13_hv_pmos w=40u l=5u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
* 75 um2 each. Their mismatch is the largest part of the offset. Shorter than the first
* 10u/10u, which at the fold's doubled current held y1 about 0.15 V above the output, where
* the servo sits near ymid; the two VDS then differed enough to cost the trim span 0.15 %.
xmem1 y1 y1 gnd gnd sg13_hv_nmos w=10u l=7.5u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
xmem2 aout y1 gnd gnd sg13_hv_nmos w=10u l=7.5u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
* Cascode bias at four times a cascode's current and W/L, through half the top resistance.
* The diode is shorter than the cascodes, because its gate charges through that resistance
* after release. At 5 um long its gate held the cascode gates still settling when the servo
* hold ended at -20 C below 2.1 V, and the supply current took 200 ns to come within 5 %.
xrtb vcc xb gnd rppd w=2u l=47u
xmecb vpc vpc xb vcc sg13_hv_pmos w=140u l=4.375u ng=14 as=33.6p ad=33.6p ps=77u pd=77u
xmecs vpc ncopy2 gnd gnd sg13_hv_nmos w=24u l=4u ng=2 as=5.76p ad=5.76p ps=25.9u pd=25.9u
* dominant pole of the servo, 2 pF for 0.8 to 2.8 MHz of loop bandwidth over corners
xcd servo gnd cap_cmim w=36.8u l=36.8u

* servo output
* The error amplifier steers a small tail current between the replica base and vcc,
* against the fixed reference ymid. What reaches the replica base raises vbias through
* the replica's base resistors, and so sets the stage current against the replica's.
* The pair is weakly inverted at 1.25 uA a side, so that it steers over about 0.1 V.
xmsa rbase servo steer gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xmsb vcc ymid steer gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* 2.5 uA steered. The iref line feeds half of it back into the replica base, so that with
* the servo at ymid the two cancel at either end of the reference spread.
xmst steer ncopy2 gnd gnd sg13_hv_nmos w=4.3u l=20u ng=1 as=1.03p ad=1.03p ps=5.26u pd=5.26u
xmsrc rbase iref vcc vcc sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* The pull that the replica base needs at balance comes from the DAC copy, which the trim
* sets, so the balance does not move with the reference spread. About 0.7 uA puts it
* within 20 mV of ymid at every corner.
xmsd rbase dac gnd gnd sg13_hv_nmos w=0.72u l=16u ng=1 as=0.35p ad=0.35p ps=2.4u pd=2.4u

* servo hold after wake-up and power-on
* The servo capacitor is preset to ymid until 100 to 150 ns after PD falls or vcc comes
* up, while the replica loop brings the stages up and the DAC line and the amplifier
* settle. The capacitor returns to vcc, which lifts the hold node with the supply.
* The resistor allows for the drawn hold node's wiring (about 0.12 pF).
xrhold pd hold gnd rppd w=0.5u l=142u
xchold vcc hold cap_cmim w=36u l=36u
* At power-on a second RC, which power-down does not charge, stretches the hold to about
* 100 ns, because the replica loop then starts from nothing and overshoots.
xrpor por gnd gnd rppd w=0.5u l=190u
xcpor vcc por cap_cmim w=32u l=32u
* wake-up kick, about 60 ns
xrkick pd kick gnd rppd w=0.5u l=70u
xckick vcc kick cap_cmim w=36u l=36u
xikp kickb kick vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xikn kickb kick gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xiksp kicks kickb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xiksn kicks kickb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
* holdb is the NOR of the two
xihp holdm hold vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xihq holdb por holdm vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xihn holdb hold gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xiho holdb por gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xisp holds holdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xisn holds holdb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
* servo reference and preset
* The steer pair's reference, an NMOS diode at 72 uA, to charge the servo capacitor within
* the hold.
xmym1 ymid iref vcc vcc sg13_hv_pmos w=28.8u l=1u ng=4 as=6.91p ad=6.91p ps=32u pd=32u
xmymd ymid ymid gnd gnd sg13_hv_nmos w=32u l=4u ng=4 as=7.68p ad=7.68p ps=36u pd=36u
* During the hold the amplifier's output is parked on its mirror node, apart from the
* servo capacitor, so that it settles without dragging the preset.
* At -20 C and 1.9 V only the PMOS conducts at the servo's level, and at 20 um the preset
* was still 15 mV short of ymid when the hold ended after power-on.
xhn ymid holds servo gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xhp ymid holdb servo vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xan y1 holds aout gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xap y1 holdb aout vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrn aout holdb servo gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrp aout holds servo vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* In power-down the cascode gates are parked at vcc, which keeps the tops off. After
* power-down and at power-on this diode takes them down to one VT within a few ns,
* which the bias alone would take over 100 ns to do, and is off at their running 0.4 V.
xhvpc vpc pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xvpcd vpc vpc vpcs gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xvpcs vpcs pdb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* replica cascode
* Nx=1 at a quarter of a stage emitter's current, which saves 1.2 mA against a replica
* at stage density. Its base resistance, seven 8.4 kohm units, is more than the sixteen
* R_B of a matched IB drop, because at a quarter of the density the replica's beta is
* higher. The 78 ohm emitter resistor stands in for the stage device's larger ohmic
* drops. Both keep the servo near the middle of its range over the corners.
* Its current is the DAC current (4 IREF at mid-scale), copied at a quarter into a
* PMOS diode and mirrored up by four, so the servo balances near ymid at every code and
* starts from the right place after wake-up.
xmdr rcopy dac gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=4.8p ad=4.8p ps=12u pd=12u
xmrd rcopy rcopy vcc vcc sg13_hv_pmos w=36u l=1u ng=4 as=8.64p ad=8.64p ps=40u pd=40u
* During the kick the copy line pulls the replica feed as well, because the DAC copy is
* up only about 50 ns after release and the buffer loop winds up without it.
xmrk rkick ncopy gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmrks rcopy kicks rkick gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xmrf sense rcopy vcc vcc sg13_hv_pmos w=144u l=1u ng=16 as=34.6p ad=34.6p ps=160u pd=160u
xpdrd rcopy pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb1 vfeed feed1 gnd rppd w=1u l=32u
xrb2 feed1 feed2 gnd rppd w=1u l=32u
xrb3 feed2 feed3 gnd rppd w=1u l=32u
xrb4 feed3 feed4 gnd rppd w=1u l=32u
xrb5 feed4 feed5 gnd rppd w=1u l=32u
xrb6 feed5 feed6 gnd rppd w=1u l=32u
xrb7 feed6 rbase gnd rppd w=1u l=32u
xqref rmid rbase remit gnd npn13G2 Nx=1
xre remit gnd gnd rsil w=2u l=21u
xqcas sense vcas rmid gnd npn13G2 Nx=1

* loop compensation
* Miller capacitor from the sense node to the replica base, 0.3 pF, with 33.6 kohm in
* series, the network of the full-density replica scaled by four in impedance. The
* switch opens in power-down and the capacitor is parked at 0 V, close to its running
* voltage, so the replica base does not have to slew it on wake-up.
xcsn sense pdb zero gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xcsp zero pd sense vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
xrz zero comp gnd rppd w=1u l=128u
xcc comp rbase cap_cmim w=14u l=14u

* base-current buffer
* The sense PMOS adds the inversion that makes the loop negative, and its wide,
* weakly inverted gate holds the sense node one VSG below vcc.
xmsen ndrv sense vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=22u pd=22u
* 1:8 mirror, so the sense PMOS runs at a few tens of uA and its VSG stays low
xmnd ndrv ndrv gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmnout vbias ndrv gnd gnd sg13_hv_nmos w=16u l=2u ng=2 as=3.84p ad=3.84p ps=17.9u pd=17.9u
* Standing pull-up of 2 IREF, above the four base currents (about 110 uA at slow_hot
* and code 15). It hangs on the small iref line so that vbias rises while the DAC
* line still settles.
xmpu vbias iref vcc vcc sg13_hv_pmos w=72u l=1u ng=8 as=17.3p ad=17.3p ps=80u pd=80u

* vcas
xmhdr hdr pd vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=24p ad=24p ps=55u pd=55u
* VCAS is two VBEs of a small Nx=1 stack plus the drop of a fixed resistor under it.
* The stack runs well below the stage density, so its two VBEs sit about 0.1 V under
* the stage pair's and the resistor lifts them back.
* 220 ohm from the header, about 0.4 mA at 2 V, and 1.6 kohm under the stack: the CE
* junction stays reverse biased at 85 C, and at -20 C and 1.9 V the supply clips VCAS
* with the CE junction about 0.1 V forward.
xrcas hdr vcas gnd rppd w=5u l=4u
xqv1 vcas vcas vstk gnd npn13G2 Nx=1
xqv2 vstk vstk voff gnd npn13G2 Nx=1
xroff voff gnd gnd rppd w=2u l=12u

* VCAS ceiling
* At -20 C the stack alone leaves VCAS only 38 to 63 mV under vcc, less as the supply falls,
* and the monitor's push outputs, which feed the steer lines from vcc, then lose current with
* the supply. Once VCAS comes within about 65 mV of vcc a sink takes it down, so that G sets
* the same loss at any supply. The limit is the VSG difference of two PMOS, the sense at a
* fifth of the reference's current density. It grows with temperature, so that the sink rests
* off at the typical corner, and when hot it acts only on a fast part near 1.9 V. VCAS is
* sensed on a pin of its own, where the loop bench opens the loop.
xmcr ceiling_ref ceiling_ref vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.8p ad=4.8p ps=21.92u pd=21.92u
xmcq ceiling_gate ceiling_ref vcas_sense vcc sg13_hv_pmos w=50u l=1u ng=5 as=12p ad=12p ps=54.8u pd=54.8u
* 5.6 and 2.9 uA at mid-scale, copies of the monitor's DAC copy
xmcrs ceiling_ref ncp gnd gnd sg13_hv_nmos w=4u l=2u ng=2 as=0.96p ad=0.96p ps=6.96u pd=6.96u
xmcqs ceiling_gate ncp gnd gnd sg13_hv_nmos w=2.1u l=2u ng=1 as=0.5p ad=0.5p ps=3.06u pd=3.06u
* up to about 0.12 mA at 1.9 V and -20 C
xmcs vcas ceiling_gate gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* power-down clamps
xpdref iref pdb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpdline mirror pdb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdsen sense pdb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdcopy ncopy pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdnd ndrv pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdcc comp pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdy y1 pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpdvb vbias pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdvc vcas pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xpdcg ceiling_gate pd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u


* speed monitor
* The monitor reads the base current of an Nx=1 device held at the replica's emitter density,
* which the kit ties to device speed, and turns it into one current for each stage's gain
* control: a fixed push less a copy of the base current. Each stage turns its current into
* the steer base's offset from vcas across 10 kohm. Its outputs run from gates that hold the
* last reading through power-down, so G is at its setting soon after release.

* copy of the trim DAC at 0.22 of a unit, 89 uA at mid-scale, so that the push and the
* emitter current follow the trimmed current and not the reference spread
xmoc_fix ncp mirror vcc vcc sg13_hv_pmos w=127.6u l=5u ng=16 as=30.6p ad=30.6p ps=143u pd=143u
xmoc_b0 ncp gate0 vcc vcc sg13_hv_pmos w=4.4u l=5u ng=1 as=1.06p ad=1.06p ps=5.36u pd=5.36u
xmoc_b1 ncp gate1 vcc vcc sg13_hv_pmos w=8.8u l=5u ng=1 as=2.11p ad=2.11p ps=9.76u pd=9.76u
xmoc_b2 ncp gate2 vcc vcc sg13_hv_pmos w=17.6u l=5u ng=2 as=4.22p ad=4.22p ps=19.52u pd=19.52u
xmoc_b3 ncp gate3 vcc vcc sg13_hv_pmos w=35.2u l=5u ng=4 as=8.45p ad=8.45p ps=39.04u pd=39.04u
* wide and weakly inverted, to leave the emitter sink 0.3 V at 1.9 V and -20 C
xmon_d ncp ncp gnd gnd sg13_hv_nmos w=64u l=2u ng=8 as=15.36p ad=15.36p ps=79.36u pd=79.36u
xmon_e emon ncp gnd gnd sg13_hv_nmos w=64u l=2u ng=8 as=15.36p ad=15.36p ps=79.36u pd=79.36u
* the push, 28 uA a stage (stage 1 gets 0.4 of it); its width is one of the two values of the map
xmon_a na ncp gnd gnd sg13_hv_nmos w=20u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* wide, because the push lands 0.1 to 0.3 V below vcc
xmop_a na na pss vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
* Stage 1 gets less push, because its steering adds noise at the input. Stages 2 and 3
* take the rest of the gain out.
xmop_a1 g1 nah pss vcc sg13_hv_pmos w=16u l=1u ng=2 as=3.84p ad=3.84p ps=17.92u pd=17.92u
xmop_a2 g2 nah pss vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
xmop_a3 g3 nah pss vcc sg13_hv_pmos w=40u l=1u ng=4 as=9.6p ad=9.6p ps=43.84u pd=43.84u
* Power-down cuts the push mirror at its common source, which keeps its ratio. The switch is
* wide, because the push devices have only 0.1 to 0.15 V of VSD at their setting.
xmps pss pdd vcc vcc sg13_hv_pmos w=120u l=0.45u ng=12 as=28.8p ad=28.8p ps=130u pd=130u
* Until the servo hold ends, after release and after power-on, the lines are pulled to the
* push's supply, so that each steer base rises with vcas ahead of the stage current and stays
* at its largest loss through the current's overshoot. The push alone rose too slowly on the
* drawn lines, and with the sinks on, the steer bases fell below their setting as the stage
* current overshot.
xmpk1 g1 holdb pss vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xmpk2 g2 holdb pss vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xmpk3 g3 holdb pss vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* Its gate rises slowly at PD, through a weak pull-up, so that the edge does not reach the
* push gate before the refresh has opened. It falls at once on release.
xmpgp pdd pdb vcc vcc sg13_hv_pmos w=1u l=3u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmpgn pdd pdb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* speed sensor, at about the stage's collector-emitter voltage through a cascode on vcas.
* A collector on vcc gave weak avalanche and ten times the real beta at -20 C.
xqmon cmon bmon emon gnd npn13G2 Nx=1
xqmcas vcc vcas cmon gnd npn13G2 Nx=1
* base current read by a weakly inverted diode, so that the emitter keeps its headroom
xmop_b bmon bmon vcc vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.2p ad=1.2p ps=5.96u pd=5.96u
* copy at 10 and then 22 a stage, 220 times the base current: the map's second value
* Short devices keep the reading node fast. The second mirror is built from equal 4u/2u
* fingers (22 in a sink), because at 1 um long its ratio moved with temperature and
* shifted the map.
xmop_k kb bmon vcc vcc sg13_hv_pmos w=50u l=1u ng=5 as=12p ad=12p ps=54.8u pd=54.8u
xmon_k kb kb gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=0.96p ad=0.96p ps=8.96u pd=8.96u
xmon_k1 g1 kbh gnd gnd sg13_hv_nmos w=88u l=2u ng=22 as=21.12p ad=21.12p ps=110u pd=110u
xmon_k2 g2 kbh gnd gnd sg13_hv_nmos w=88u l=2u ng=22 as=21.12p ad=21.12p ps=110u pd=110u
xmon_k3 g3 kbh gnd gnd sg13_hv_nmos w=88u l=2u ng=22 as=21.12p ad=21.12p ps=110u pd=110u

* held reading
* The output gates nah and kbh follow their mirrors only while rfd is high. PD empties rfd at
* once, and power-down cuts both mirrors, so each gate keeps its last value through the
* transmit slot. After release the lines are held at the largest loss until the servo hold
* ends, and then G comes down to the held setting, so it never passes through off. About
* 1 us after release, once the reading has settled, rfd is high again and the gates follow
* their mirrors. The switches are NMOS alone, which inject towards more push and less sink,
* that is more loss, as they open.
xrfa na rfd nah gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrfk kb rfd kbh gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.16u pd=2.16u
* Nothing is held yet at power-on, and the push gate rises with vcc on its own gate capacitance.
* The power-on pulse takes it to ground, where the push is strongest.
xpora nah por gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* refresh delay
* A copy of IREF charges the gate of an NMOS, about 0.45 pF above its threshold, so that rfd
* passes the switches' thresholds about 1 us after release or power-on. PD empties it within
* a few ns, before the parked reader moves kb.
xmrfc rfd iref vcc vcc sg13_hv_pmos w=1u l=4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xmrfd gnd rfd gnd gnd sg13_hv_nmos w=5u l=20u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
xmrfr rfd pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* power-down
* The copy DAC turns off with the mirror line and gate lines. The base-current reader is
* parked at vcc.
xpdmb bmon pdb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
* The base current alone would take microseconds to bring the reader from vcc, so the
* wake-up kick pulls about 3 uA from it.
xmbk bmon kicks bkick gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xmbks bkick ncopy2 gnd gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

.ends
