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
* core's dVBE and the one-point trim cannot remove it.
XMN2 out1 inp tail vss sg13_lv_nmos w=64u l=32u ad=19.2p as=19.2p pd=128.6u ps=128.6u
* 2048 um2 for 0.12 mV sigma, weak inversion
XMN3 dm inn tail vss sg13_lv_nmos w=64u l=32u ad=19.2p as=19.2p pd=128.6u ps=128.6u
* matches XMN2

* Load the pair with a degenerated mirror
* The resistors cut the load's share of the offset to about a third.  Each PMOS has its
* body on its own source and 4 um fingers, because wide lv PMOS fingers sit 0.15 V
* higher in threshold and the pair would leave saturation at ss_cold.
XMP1 dm dm s1 s1 sg13_lv_pmos w=80u l=2u ng=20 ad=24p as=24p pd=160.6u ps=160.6u
* 160 um2, deep weak inversion for a low VSG
XRS1 s1 vdd vss rppd w=1u l=770u b=0
* 200 kOhm, 0.1 V at tt, wide for matching
XMP2 out1 dm s2 s2 sg13_lv_pmos w=80u l=2u ng=20 ad=24p as=24p pd=160.6u ps=160.6u
* matches XMP1
XRS2 s2 vdd vss rppd w=1u l=770u b=0
* matches XRS1

* Drive the output
XMP3 out out1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u
* 2 uA near the VSG of XMP1 with XRS1

* Compensate with a Miller capacitor and a lead zero
* The core has a single pole near 300 kHz once ptat_core's XCA evens out va and vb, and XRZ
* puts the Miller zero below it.  The charge that XCC holds in operation (out1 above vg by
* 0.14 to 0.21 V) is not there at power-up and can only arrive through XRZ.  Keep XRZ times
* XCC near 0.8 us, because that time constant sets the tail of the start-up.  Above 300 kOhm
* the gain stays near 0 dB out to the output pole and the loop rings.
XCC mid out cap_cmim w=49u l=49u
* 3.6 pF, loop crossover near 0.3 MHz
XRZ mid out1 vss rppd w=0.5u l=440u b=0
* 225 kOhm, zero below the core pole

* Add wire estimates
C1 tail vss 2f
C2 dm vss 2f
C3 out1 vss 3f
C4 mid vss 2f
C5 nb vss 1f
C6 tb vss 1f
C7 oba vss 1f
C8 obb vss 1f
C9 s1 vss 2f
C10 s2 vss 2f

.ends opamp_ptat
