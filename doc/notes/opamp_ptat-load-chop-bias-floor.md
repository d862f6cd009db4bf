# PTAT loop op-amp: load exchange, bias floor and gain margin

The PTAT loop op-amp keeps its 64 by 32 um NMOS pair, its two-stage Miller structure and its port list. Three things changed: the load devices are exchanged by the chop line, the amplifier's bias no longer follows vg, and the compensation was moved to where the loop keeps more than 10 dB of gain margin.

## Load exchange

Nothing switches at va or vb. The two load PMOS (XMP1, XMP2, 8 by 4 um) both take their gate from dm, and four PMOS switches at their drains (XMSL1 to XMSL4, 1 by 0.13 um) connect one drain to dm, where it is the diode, and the other to out1. chop exchanges them, so the load's mismatch changes sign between the chop0 states and cancels in the mean current of the core. The pair's own mismatch and the step between the diode level and the level that XMP3 needs are the same in both states, so they remain. The load has no source resistors, so that the dm pole is well above the loop crossover, and its fingers have the current density of one XMP3 finger.

The switch pairs take their gates from two local inverters in series, one pair from each output. With 2 um switches, the sink current averaged over the chop periods sat 0.021 % above the mean of the static states (0.020 % with one inverter and the other pair on chop itself). With 1 um switches it sits 0.0024 % above, because the switches' channel charge into dm and out1 is what moves it. Before the keeper change below, 1 um switches driven by one inverter made the start-up run at tt on a 10 us ramp stop with a timestep too small at Q1. That run now converges.

## Bias floor

The amplifier's bias ibo1 was a PMOS copy on vg, so a rise of vg lowered the amplifier's output sink, a local path that limited the loop's gain margin to about 4 dB (phase at -180 degrees near 1.15 MHz). In ptat_core, XRB (510 kOhm) now stays connected. XMPE and XMPF2 add what XRB draws beyond the core copy XMPQ, so ibo1 equals the XRB current whenever that exceeds the core copy. It does so at every corner that was run. The margin is smallest at 1.14 V and 100 C (ss), where XMPE still carries 0.06 uA.

| Corner | Core current | XMPE (floor above core copy) | Amplifier tail |
|---|---|---|---|
| tt | 1.103 uA | 0.32 uA | 1.48 uA |
| ss_cold | 0.845 uA | 0.26 uA | 1.15 uA |
| ff_hot | 1.520 uA | 0.43 uA | 2.04 uA |
| ff_hot_low (1.14 V, 100 C, bcs) | 1.520 uA | 0.18 uA | 1.79 uA |
| ss_hot (1.14 V, 100 C, wcs) | 1.245 uA | 0.06 uA | 1.36 uA |
| ff_hot_wcs | 1.245 uA | 0.38 uA | 1.70 uA |

These come from an operating-point copy of benches/stability.sp run with `signoff sim` at each corner. The floor also keeps the amplifier at full bias while the core is still low after x rises. Without it, the amplifier's tail and the core sources both scaled with the core current, and the loop gain after x rose was about a quarter of its final value.

## Compensation and start-up

With the amplifier's bias tied to vg, the loop needed XCC = 7.2 pF and XRZ = 124 kOhm for 11 dB of gain margin, and the start-up then took 6.3 us at tt on a 1 us ramp. With the floor, XCC = 5.4 pF (60 by 60 um) and XRZ = 138 kOhm (270 um) give about 12.5 dB and more than 83 degrees at the three corners, with the crossover near 0.22 MHz. A larger XRZ costs gain margin (340 um gave 8 dB), and a larger XCC slows the start-up.

On a 10 us ramp the start-up signal x rose at 0.3 uA while VDD was near 0.9 V. The core then rode the rest of the ramp at a quarter of its current, where the pole of va with XCA is slow, and took 7.7 us to settle at tt. The release keeper XMNK2 is now 8 um long instead of 16 um, so x rises only near the working current. At 4 um the three main corners start within 4.1 us, but x never rose at 1.32 V and -20 C (ff_cold) on a 1 us ramp, and the followers held the core 9 % above its current for the whole run (i_final_ua 1.107 against 1.032 on the 10 us ramp). 6 um failed the same way. 12 um gave 6.6 us at tt on the 10 us ramp.

| Attempt | gm_ptat_db (tt / ss_cold / ff_hot) | pm_ptat_deg | t_start_us, 1 us ramp | t_start_us, 10 us ramp |
|---|---|---|---|---|
| Former cells | 4.06 / 3.93 / 4.29 | 70.9 / 77.6 / 60.1 | not rerun | not rerun |
| XCC 7.2 pF, XRZ 124 kOhm, former load and bias | 11.53 / 11.44 / 11.70 | 68.5 / 75.1 / 59.5 | 6.49 / 4.73 / 6.09 | 6.95 / 6.20 / 3.02 |
| Same with the exchanged 8 by 4 um load | 12.10 / 11.99 / 12.36 | 68.9 / 75.5 / 59.7 | 6.33 / 4.55 / 6.12 | fails at tt / 6.11 / 3.42 |
| XCC 3.6 to 5.4 pF, XRZ 102 to 174 kOhm, former load and bias | 6.9 to 13.1 | 33.8 to 63.7 at ff_hot | not run | not run |
| Floor on, XCC 5.4 pF, XRZ 154 kOhm | 10.38 / 10.26 / 10.44 | 99.7 / 108.0 / 88.1 | 2.57 / 2.46 / 3.96 | 1.62 / 3.35 / 3.16 |
| Floor on, XCC 5.4 pF, XRZ 138 kOhm, 16 um keeper | 12.59 / 12.56 / 12.51 | 94.7 / 103.3 / 83.6 | 3.61 / 3.22 / 4.17 | 7.67 / 2.54 / 3.67 |
| Floor on, XCC 5.4 pF, XRZ 138 kOhm, 4 um keeper | 12.53 / 12.50 / 12.45 | 94.8 / 103.4 / 83.7 | 3.09 / 2.96 / 4.08 | 0.44 / 2.19 / 3.67 |
| Floor on, XCC 5.4 pF, XRZ 138 kOhm, 8 um keeper (committed) | 12.51 / 12.47 / 12.43 | 94.9 / 103.4 / 83.8 | 3.36 / 3.10 / 4.12 | 4.58 / 2.43 / 3.67 |

The start-up figures of the attempts come from a copy of benches/startup.sp that saves more nodes with unchanged judging, and the stability figures from a copy of benches/stability.sp without the ff_cold guesses, because the committed ff_cold guesses name nodes of the former core in expressions and ngspice stops on them at ff_hot. No point of the sweep in the fourth row gave both 10 dB and 55 degrees at ff_hot. Other attempts that did not help: XRB halved while x is low (twice the start-up bias), lower precharge levels for va and vb (XMNPD 0.6 and 1.2 um wide), and XRB doubled to 1 MOhm, so that the floor sits below the core current.

## Offset

| Figure, tt, 30 samples | Former cells | Committed |
|---|---|---|
| Offset in one chop0 state, sigma | 0.19 mV | 0.39 to 0.41 mV |
| Offset, mean of the four states, sigma | 0.19 mV | 0.09 mV |
| ratio_sink sigma, mean of the four states | 0.000713 | see Results |

Load devices of 4 by 2 um, 8 by 4 um and 16 by 8 um all left 0.126 mV sigma in the mean of the chop0 states over 30 samples, so what remains is the pair and not the load.

## Transient operating points of the mismatch and chop benches

benches/ptat_mismatch.sp and benches/ptat_chop.sp take every operating point through a transient with the supply stepped (`optran 0 0 0 50n 40u 0`). With the former cells this converges. Any of the changes above, even XCC and XRZ alone on the former op-amp, made the chop bench stop in every static state with a timestep too small at Q1, and the mismatch bench in 1 to 3 of 30 samples, while Newton from the same guesses converged in the samples that were tried. The cause inside the transient was not found. In the chop bench a 10 us supply ramp inside the transient operating point (`optran 0 0 0 50n 40u 10u`) converges, and benches/ptat_chop_ramped.sp differs from benches/ptat_chop.sp in that line only. The same ramp in the mismatch bench failed more often (five operating points of sample 1), so the mismatch figures below come from the unchanged bench, over the samples that converged. With the 4 um keeper all 30 samples converged, and with the committed 8 um keeper sample 21 did not. The keeper is switched off by XMNKS once x is high, so the operating points of the other samples are the same in both runs.

## Results

| Target | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain margin, PTAT loop (10 dB) | gm_ptat_db | 12.51 | 12.47 | 12.43 |
| Phase margin, PTAT loop (55 deg) | pm_ptat_deg | 94.9 | 103.4 | 83.8 |
| Smallest margins of the three loops | gm_min_db, pm_min_deg | 12.51, 73.6 | 12.47, 70.1 | 12.43, 77.8 |
| Same over 8 samples at tt | gm_min_db, pm_min_deg | 11.84 to 12.89, 72.6 to 75.5 | | |
| Start-up (4.5 us), ramps of 1 us, 10 us, 0.1 ms, 1 ms | t_start_us | 3.36, 4.58, 0, 0 | 3.10, 2.43, 0, 0 | 4.12, 3.67, 0, 0 |
| Offset of the loop, mean of the four states, 29 of 30 samples | offset_27_mv | -0.020 mV mean, 0.098 mV sigma | | |
| Temperature ratio spread (0.00052), 29 of 30 samples | ratio_sink sigma, mean of the four states | 0.000519 (0.000514 over 30 with the 4 um keeper) | | |
| Chop lines running against the static mean (0.01 %) | chop_error_pct, ramped copy of the chop bench | 0.0024 % | | |
| Channel converting (3 %) | channel.err_max_pct | 0.93 % | | |
| Supply sensitivity (0.02) | psrr.sens_max | 0.0109 | 0.0120 | 0.0078 |

The PTAT loop crosses unity near 0.22 MHz and reaches -180 degrees near 1.7 MHz at every corner. gp settles within 3 mV in at most 14.2 us, as before. The start-up misses the 4.5 us target by 0.08 us at tt on the 10 us ramp and stays within the 5 us row.

At the crossings of benches/outside.toml the start-up on a 1 us ramp is slower than at the main corners, and three of them exceed 5 us (10 us ramp in brackets): ss_hot 6.07 (3.46), ff_hot_wcs 5.40 (2.87), ff_cold 5.03 (2.85), ff_hot_low 4.49 (1.56), ss_cold_high 2.48 (2.70) and ss_cold_bcs 2.87 (3.21) us. At ss_hot the core overshoots by about 2 % and returns with a time constant near 2 us. With the former cells the same crossings gave 4.11, 2.80, 2.89 and 3.11 us (ss_hot, ff_hot_wcs, ff_cold, ff_hot_low, 1 us ramp).

The commands were, from the worktree at the commit that adds this table:

    signoff sim signoff/pvtmon.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 3
    signoff sim signoff/pvtmon.toml stability --corner tt --samples 8 -j 3
    signoff sim signoff/pvtmon.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 3
    signoff sim benches/outside.toml startup --corner ss_cold_high,ff_hot_low,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 --at tramp=1e-6,1e-5 -j 3
    signoff sim benches/outside.toml ptat_mismatch --corner tt --samples 30 -j 3
    signoff sim benches/outside.toml ptat_chop_ramped --corner tt --samples 0
    signoff sim signoff/pvtmon.toml channel --corner tt --samples 0
    signoff sim signoff/pvtmon.toml psrr --corner tt,ff_hot --samples 0 -j 2
    signoff sim signoff/pvtmon.toml psrr --corner ss_cold --samples 0

The channel and psrr runs were made with the 4 um keeper, which does not act once x is high. The ramped chop bench gives 0.0024 % with either keeper. The stability runs at ff_hot need the guesses from `make nodeset`, which was run on the committed cells. With the planted fault (tests/faults/opamp_ptat_zero_resistor.patch, XRZ at 41 kOhm) the stability bench gives pm_ptat_deg of 59.7, 64.8 and 52.9 at tt, ss_cold and ff_hot, so phase_margin fails at ff_hot.

The unchanged chop bench (`signoff sim benches/outside.toml ptat_chop --corner tt --samples 0`) still stops in the transient operating point of every static state. The amplifier's tail is now 1.15 to 2.04 uA instead of the core copy (0.85 to 1.52 uA), and XRB draws its 1.2 to 2.0 uA in operation, so the channel's supply current at tt is 60.6 uA (channel.idd_ua) against 57.0 uA in run C.
