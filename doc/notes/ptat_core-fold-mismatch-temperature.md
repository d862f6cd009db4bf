# PTAT fold mirror mismatch that moves with temperature

The model's mismatch runs showed the temperature current's ratio I(100 C)/I(27 C) spreading by 0.3 % sigma, against 0.11 % for the core current itself (`make ptatmm` style runs of benches/ptat_mismatch.sp, 8 samples at tt: ratio_sink sigma 0.0038, ratio_core sigma 0.0014). A ratio error is not PTAT, so the one-point trim cannot remove it, and 0.3 % is 1.1 K at 100 C.

The cause was the NMOS fold mirror, XMNF and XMNS at 1 by 8 um. Their threshold mismatch (1.4 mV sigma) sets a copy error of ΔVT·gm/I, and gm/I falls as the temperature rises, so the copy error changes by a few tenths of a percent between 27 and 100 C.

The fold devices (XMNF, XMNS and XMNM, which shares their gate) are now 4 by 32 um at the same W/L. The same 8-sample run gives a ratio_sink sigma of 0.0012, below that of the core. Start-up (4.01, 4.49, 2.21 us), phase margin (74.5, 70.7, 65.1 deg) and psrr (0.0111, 0.0123, 0.0075) at tt, ss_cold and ff_hot were run again afterwards and did not move.
