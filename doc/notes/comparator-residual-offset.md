# Comparator residual offset after auto-zero

The residual offset after auto-zero misses its 0.6 mV 3 sigma share. Eight mismatch samples at tt (kit mismatch libraries for MOS and cap_cmim, seeds 1 to 8, benches/cmpdelay.sp) gave offsets from -0.50 to +0.56 mV. That is a sigma of about 0.34 mV, or 1.0 mV at 3 sigma. The nominal offset is -0.10 mV at tt, -0.17 mV at ss_cold and -0.18 mV at ff_hot.

Doubling the mirror-load length and lengthening the input pair made the spread worse (sigma about 0.47 mV), so first-stage gain is not the main term. The likely terms have not been separated yet. They are the gain stage's own mismatch (M5 against M5R, M6 against M6R) divided by the first-stage gain, and unequal charge injection from the minimum-size gate next to g2.

A 3 sigma offset of 1.0 mV is 0.17 % of VREF, against the 0.51 % budget line that it shares with mirror mismatch.

The gain stage has since become a PMOS common source with a trip-point store of its own (see the note Comparator under supply ripple). The M5R and M6R replicas are gone, so their mismatch no longer enters, and the spread has not been measured again.
