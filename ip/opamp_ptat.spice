* Two-stage Miller op-amp

.subckt opamp_ptat inp inn out ibias vdd vss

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
XMN2 out1 inp tail vss sg13_lv_nmos w=8u l=8u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* weak inversion, long L for ro and offset
XMN3 dm inn tail vss sg13_lv_nmos w=8u l=8u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* weak inversion, long L for ro and offset

* Load the pair with a mirror
XMP1 dm dm vdd vdd sg13_lv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* VSG 0.45 V leaves input headroom
XMP2 out1 dm vdd vdd sg13_lv_pmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMP1

* Drive the output
XMP3 out out1 vdd vdd sg13_lv_pmos w=16u l=2u ad=4.8p as=4.8p pd=32.6u ps=32.6u
* 4x load density match, 2 uA

* Compensate with a nulled Miller capacitor
XCC mid out cap_cmim w=30u l=30u
* 1.35 pF, loop crossovers 0.4 to 1 MHz
XRZ mid out1 vss rppd w=0.5u l=80u b=0
* 40 kOhm, zero onto second pole

* Add wire estimates
C1 tail vss 2f
* wire estimate
C2 dm vss 2f
* wire estimate
C3 out1 vss 3f
* wire estimate
C4 mid vss 2f
* wire estimate
C5 nb vss 1f
* wire estimate
C6 tb vss 1f
* wire estimate
C7 oba vss 1f
* wire estimate
C8 obb vss 1f
* wire estimate

.ends opamp_ptat
