# Readout law against the kit's own devices

The temperature is read through the kit's nominal rppd law and the npn13G2 emission term: I(T) is taken as proportional to NF(T)·T/R(T) with tc1 = 170e-6, tc2 = 0.4e-6 and tnf = 1.5e-4, which gives I(100 C)/I(27 C) = 1.23881. The channel's own ratio is 1.24076 at tt (model bench, plain run), 0.16 % above the law, so a reading at 100 C comes out about 0.6 K high after the trim.

A deck with one rppd of R1's size and the Q1 and Q2 diodes at 1 uA each, nothing else, gives R(100)/R(27) = 1.01431 (law 1.01454) and ΔVBE(100)/ΔVBE(27) = 1.25788 (law 1.25682). The kit's devices alone are therefore 0.11 % above their nominal law, mostly in ΔVBE, and the core adds the rest through the loop op-amp's offset, which drifts from -0.13 to -0.19 mV between 27 and 100 C at tt (benches/ptat_mismatch.sp, plain run).

The law was kept as the readout, since it is what the tester can apply from the kit's published terms. The error is carried by the model and shows in temp_error_c. The 1/T law (temp_error_linear_law_c) happens to read closer on this circuit at tt and ss_cold, because the circuit's ratio lies between the two laws, and further at ff_hot.
