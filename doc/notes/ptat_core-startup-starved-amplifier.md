# PTAT core start-up stalls

The first start-up latched a detector at power-up and pulled vg and the PMOS cascode line to ground until a core copy flipped it. It released while the supply was still rising. The op-amp, which had been fighting the pull-down, then drove vg to VDD, the core current collapsed with the op-amp's own bias, and the core crept back over 10 to 20 us. With a 1 us ramp t_start was 15 us at tt and 20 us at ff_hot, and at some ramps the latch never armed.

Two further states were stuck. The cascode lines fed each other, so with vcp high neither line carried current. An injection into the fold reference then pulled vcp to ground, which the detector took for a running core.

The design that replaced it only biased the op-amp (XMPU). With its inputs at ground the op-amp pulled vg low by itself. The NMOS cascode line has an uncascoded copy on vg and the PMOS line's sink shares its resistors, so both lines come up with vg. The detector compared vcp with va, so it stayed armed until Q1 conducted and drew under 2 nA afterwards. t_start was 2.4, 1.3 and 0 us (1 us, 10 us and slower ramps) at tt, and 2.3 and 2.0 us at most at ss_cold and ff_hot. The large-pair op-amp later broke that design, and the note on the PTAT core start-up and the Miller charge describes the one in use now.

The failing runs were benches/startup.sp at each corner and ramp (`signoff sim signoff/pvtmon.toml startup --corner tt --at tramp=1e-6`) with the earlier cores.
