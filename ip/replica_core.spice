* Replica core

.subckt replica_core cn cp vref gp vcp vcn vdd vss

* NMOS replica
XMNS dn vref vss vss sg13_lv_nmos w=1u l=19u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* VGS = vref, L 19 um keeps 1.04 to 2.05 uA over the corners and their crossings (ff, -20 C, 1.32 V highest)
XMNC cn vcn dn vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode, W/L 1 keeps its VDSAT low under the vcn line

* PMOS replica
XMPS dp gp vdd vdd sg13_lv_pmos w=5.3u l=10u ad=1.6p as=1.6p pd=11.2u ps=11.2u
* VSG = vref, 1.47, 0.93 and 2.21 uA at tt, ss_cold, ff_hot, centred in the 0.85..2.4 uA window
XMPC fd vcp dp vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* cascode, wide for low VSD(sat)

* Fold of the PMOS current
XMF1 fd fd vss vss sg13_lv_nmos w=2u l=10u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* long L, diode VDS close to the sink VDS
XMF2 fs fd vss vss sg13_lv_nmos w=2u l=10u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* matches XMF1
XMFC cp vcn fs vss sg13_lv_nmos w=3u l=4u ad=0.9p as=0.9p pd=6.6u ps=6.6u
* cascode on the same vcn line as XMNC

.ends replica_core
