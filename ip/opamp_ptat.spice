* PTAT loop op-amp

.subckt opamp_ptat inp inn out ibias chop vdd vss

* Mirror the bias current
* Each NMOS source is a self-cascode pair, a wide short device over a narrow long one.  A single
* long NMOS of this kit has an early voltage near 2 V at 0.5 uA, which costs 8 dB of gain.
XMN0T ibias ibias nb vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* 1 uA diode, cascode half
XMN0 nb ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 1 uA diode, long half
XMN1T tail ibias tb vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* 1 uA tail, 1:1
XMN1 tb ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMN4TA out ibias oba vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* 2 uA sink, two tail copies
XMN4A oba ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMN4TB out ibias obb vss sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMN4B obb ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Compare the inputs
* The pair is sized by the kit's Avt alone, because its offset adds a constant to the
* core's dVBE and the one-point trim cannot remove it.  Nothing switches at the inputs, so
* this offset is the one part that the chop below leaves.
XMN2 out1 inp tail vss sg13_lv_nmos w=64u l=32u ad=19.2p as=19.2p pd=128.6u ps=128.6u
* 2048 um2 for 0.12 mV sigma, weak inversion
XMN3 dm inn tail vss sg13_lv_nmos w=64u l=32u ad=19.2p as=19.2p pd=128.6u ps=128.6u
* matches XMN2

* Make the local chop phases
* Two inverters in series, and the switch pairs take their gates from the first and second
* output, so each switch sees a local edge of the same shape.
XMPCI chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNCI chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMPCT chopt chopb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNCT chopt chopb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Load the pair with a mirror
* Both devices take their gate from dm.  The switches below put one drain on dm (the diode)
* and the other on out1, and exchange them on chop, so the load's mismatch changes sign between
* the states and cancels in the mean current of the core.  The load is therefore small, and
* it has no source resistors, so that the dm pole sits far above the loop crossover.
XMP1 la dm vdd vdd sg13_lv_pmos w=8u l=4u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* W/L 2 at half the tail, the current density of one XMP3 finger
XMP2 lb dm vdd vdd sg13_lv_pmos w=8u l=4u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* matches XMP1

* Exchange the load devices on chop
* The drains sit 0.3 to 0.5 V below VDD, where a PMOS with its gate at ground is well on.
* Each switch carries half the tail current.  Keep them at 1 um: at 2 um their channel charge
* moved the sink current averaged over the chop periods 0.02 % off the mean of the static states.
XMSL1 la chopt dm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XMP1 is the diode while chop is low
XMSL2 lb chopt out1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMSL3 lb chopb dm vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* XMP2 is the diode while chop is high
XMSL4 la chopb out1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* Drive the output
XMP3 out out1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
* 2 uA, so out1 sits near the level of dm

* Compensate with a Miller capacitor and a lead zero
* The core has a single pole near 300 kHz once ptat_core's XCA evens out va and vb, and XRZ
* puts the Miller zero just below it.  The amplifier's bias comes from ptat_core's resistor
* floor rather than from a copy on vg, and with that local path gone this pair of values
* keeps more than 10 dB of gain margin with the crossover near 0.22 MHz.  A larger XRZ lifts
* the phase margin but lowers the gain margin (340 um gave 8 dB), and a larger XCC slows the
* start-up, because its charge must arrive through XRZ.
XCC mid out cap_cmim w=60u l=60u
* 5.4 pF
XRZ mid out1 vss rppd w=0.5u l=270u b=0
* 138 kOhm, zero near 210 kHz

* Add wire estimates
C1 tail vss 2f
C2 dm vss 2f
C3 out1 vss 3f
C4 mid vss 2f
C5 nb vss 1f
C6 tb vss 1f
C7 oba vss 1f
C8 obb vss 1f
C9 la vss 2f
C10 lb vss 2f
C11 chopb vss 1f
C12 chopt vss 1f

.ends opamp_ptat
