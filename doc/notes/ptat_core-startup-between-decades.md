# PTAT core start-up between the supply-ramp decades

## Fault

The locked start-up row is run on ramps of 1 us, 10 us, 100 us and 1 ms, and the core meets it there (4.58 us at worst, tt on the 10 us ramp). Between those ramps it does not. The project's own row startup_ramps runs benches/startup.sp unchanged on 25 ramps from 1.5 us to 0.5 ms, and on the committed circuit 9 of its 75 runs exceed 5 us.

| Corner | Ramps over 5 us (start-up time) |
|---|---|
| ss_cold | 4.5 us (5.74 us), 5 us (7.53 us), 5.5 us (10.40 us), 23 us (5.11 us), 26 us (6.54 us) |
| tt | 11 us (5.38 us), 12 us (6.39 us), 13 us (7.66 us) |
| ff_hot | 37 us (5.09 us) |

The figures come from `signoff sim signoff/pvtmon.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 8` on 2026-12-27, which runs both start-up rows. A finer sweep of 44 ramps at each corner on the same circuit found no worse case.

## Cause

Three effects were found in the waveforms of a copy of the bench that saves the start-up nodes.

- At ss_cold the va follower is limited by the supply: pr sits at VDD and va follows VDD less one VGS of XMFA. On a ramp that ends soon after x rises, va is left 60 to 90 mV short of its working level while vb, with a third of the capacitance, reaches its own level first. The amplifier then sees vb above va and raises vg, the core falls to 20 to 45 % of its current, and XCA recharges at that current. At 0.34 uA the remaining 70 mV takes about 5 us.
- At tt on the 11 to 13 us ramps x rises at VDD = 0.82 V with 0.23 uA in the core, because the keepers' gate, the PMOS cascode line, is low at that supply. The core then rides the rest of the ramp at a fifth of its current with va 0.1 V short, and recovers in the same way.
- At ff_hot on the 35 to 38 us ramps the core has started but runs 1.0 to 1.1 % above its final current for as long as the ramp lasts. The amplifier's bias follows VDD through XRB, so XMP3's gate drive moves with the supply, and XCC draws about 10 nA from out1 at 36 mV/us. The pair supplies it with a 0.5 mV offset (a copy of the channel with the supply ramped between 1.14 and 1.32 V in 5 us gave +1.0 % and -1.3 %, and +0.47 % and -0.50 % at tt).

## Attempts

| Change | Result (start-up time, worst ramp) | Why it was not kept |
|---|---|---|
| End of the precharge delayed by about 1.5 us (XMPXC 0.15/16 um and 0.3 pF on xc) | tt 4.83 us, ss_cold 7.31 us (7 us ramp) | the band moved to the 6.5 and 7 us ramps at ss_cold |
| A copy of the follower current (XMFS, 1/1 um, gate pr, source va) taken from xs, so that x waits while the follower charges va | tt 2.86 us, ss_cold 8.15 us (6.5 us ramp) | at ff_hot the follower holds va above its working level, and x never rose, with the core 23 % high on the 1 to 5.8 us ramps |
| The same with XMFS 0.3/1 um, or with XMNPD 3/1 um to lower the precharge | ss_cold 9.99 us, and 9.62 us (both on the 5.8 us ramp) | ss_cold worse |
| XMFA 12 and 24 um wide, so that va needs less supply, with XCS below | ss_cold 6.74 us (8 us ramp), 8.24 us (12 us ramp) | the band moved to longer ramps |
| XMFB 0.15/8 um, so that vb lags further | tt 6.43 us, ss_cold 8.92 us | worse at every corner |
| A hold on x until Q1 carries half the core current, with a 0.26 pF capacitor from out1 to ground | every ramp that ran to its end within 4.42 us (ff_hot on the 1 us ramp), ss_cold within 3.29 us and tt within 3.79 us; the ramp error at ff_hot fell to +0.4 % and -0.6 % | see below |

The hold, the last attempt, was:

    XQS y va qse vss npn13G2 Nx=1 selft=0
    XMNQE qse xb vss vss sg13_lv_nmos w=1u l=0.13u
    XMPY y vg vdd vdd sg13_lv_pmos w=0.5u l=16u
    XMNYD y xc vss vss sg13_lv_nmos w=0.3u l=0.13u
    XMNKQ x y kq vss sg13_lv_nmos w=0.15u l=4u
    XMNKQS kq xb xc vss sg13_lv_nmos w=1u l=0.13u
    XCS out1 vss cap_cmim w=13u l=13u (in opamp_ptat)

XQS, one HBT unit on va, compares an eighth of the Q1 current with a sixteenth of the core current from XMPY, so y stays high and XMNKQ holds x low until va has reached its working level. The emitter switch opens once x rises, so XQS draws nothing from va in operation, and the core current at the three corners was unchanged to four digits. XCS cancels the Miller current of the ramp.

It was not kept, because no form of it both kept Newton in the benches that take their guesses from benches/nodeset/ and ran every start-up ramp.

| Form of the hold | Start-up runs stopped by a timestep too small (of 132) | Operating points at ff_hot |
|---|---|---|
| keeper XMNKQ 1/1 um with XMNKQS to ground, no XMNYD | 0 | stability only by the transient fallback, also with guesses remade by `make nodeset` on that circuit |
| keeper 0.15/4 um, XMNKQS to ground | 1 (ss_cold, 0.5 ms) | stability by Newton only with pivtol = 1e-10 and pivrel = 1e-2, and testmode by the fallback, reading -73.5 % |
| the same with the pivot options in the start-up bench as well | 2 (tt, 50 and 150 us) | as above |
| XMNKQS source on xc | 3 (ff_hot, 20, 40 and 50 us) | stability by Newton without the pivot options |
| XMNKQS source on xc and XMNYD (above) | 3 (tt, 150 and 200 us, ff_hot, 26 us) | stability and psrr by Newton, testmode by the fallback |

The committed circuit stops in none of the 132 runs. itl4 = 100 in the start-up bench left the failures where they were. In the stability bench at ff_hot Newton failed even from guesses equal to the solution, and it converged once every extra path from x to ground was removed, so the leakage-only nodes of the hold in operation (qse and kq) are the likely cause.

## Next

The hold works on the figures. It needs a form whose nodes are driven in operation, so that the guessed benches keep Newton, and start-up runs that converge at every ramp, before it can replace the committed start-up branch. Starting psrr, stability, testmode and ripple from their own power-up (signoff/pending, bench_powerup_guesses) would remove the first of those two conditions.
