# Model guesses from its own power-up

The model's DC runs of the whole channel took their operating-point guesses from benches/nodeset/, made at tt, ss_cold and ff_hot and picked by .if on the kit's NMOS parameter. At a process corner off those three, the kit's fs at 27 C and 1.2 V for example, the model stopped with no operating point by Newton (finding T6 of the design review).

## Fix

Before its DC runs the model powers the channel up from 0 V in its own run folder (model/decks/channel_powerup.sp). VDD, the digital supply and VREF ramp over 1 us, the controls of the settle state with the temperature channel selected sit on the digital supply or ground through 50 Ohm, and the chop lines are in state 00. The transient runs 20 us at a 100 ns step, since the PTAT core settles within 4.5 us and gp within 14 us. At tt gp and isense then sit within 0.03 mV of their DC levels. wrnodev writes the final node voltages, and every DC run includes them as .nodeset lines, exact or rounded to 10 mV. The settle state at the end of the first sense sweep and the read-mode state seed the later runs as before. No file in benches/nodeset/ is read, and nothing is picked by corner or kit parameter.

## Failures on the way

With every node of the power-up in the guesses, Newton failed at ff_hot and ff_27 on every DC run. Both gmin stepping methods failed too, and source stepping found the point in 6 to 8 s a run, so the block runs of ff_27 took 183 s instead of about 30 s. The cause is the start-up branch of the PTAT core, whose nodes pr and pq carry only leakage in operation. At ff_hot the DC level of pq is 3.718 uV and its power-up level 3.717 uV, yet Newton fails from that guess. Without pq, Newton converges in 0.6 s at ff_hot and ff_27.

At fs_27 with pr and pq in the guesses, Newton, gmin stepping and source stepping all failed at 27 C, so only the transient fallback found a point. They failed from the power-up state, from that state rounded to 0.1, 10 and 1 mV, without pq alone, without k2, the start-up branch or the test bus nodes, with KLU, with itl1 = 5000, with 1 GOhm in place of the 1 TOhm pin and ramp resistors, and even from the fallback's own solution. They also failed at 30 C and -20 C, while at 100 C source stepping found the point.

The model therefore leaves pr and pq out of every set of guesses. Newton then converges directly at fs_27, ff_27 and ff_hot. As a further bounded fallback, a run may start at the corner's temperature, then at 27, 100 and -20 C in turn, each from a power-up at that temperature, and the start that served goes first in later runs. A sweep from 100 C reaches 27 C by continuation. Such a run takes its ramp capacitance at its start temperature, and its temperature grid misses 27 C. With pr and pq still in the guesses, fs_27 ran from 100 C and read temp_error_c = 2.70 K with the ramp net 1.3 fF larger, against 2.90 K from 27 C once both were left out.

At ss_hot and ff_hot_wcs (wcs passives at 100 C) Newton still fails on every DC run, and source stepping finds each point in 6 to 8 s, so their block runs take 104 and 120 s. At ss_hot Newton fails from the power-up state, from it rounded to 10 mV, without any one block's guesses, with no guesses at all, with itl1 = 3000 and with reltol = 1e-3. These corners are not run in CI, so the cost was left there.

Each check was a probe deck of the run folders of `signoff sim benches/outside.toml model --corner ss_27,ff_27,sf_27,fs_27 --samples 0 -j 2` at commit 49968da and of `--corner fs_27,ff_hot` with the multiple starts of commit 3b4d382 but pr and pq still in, and of the ss_hot run recorded in doc/model_records.md, run alone with `ngspice -b`. The figures of every corner are in doc/model_records.md.

## Chop states of the chopped core

Once the PTAT core chopped, the sense sweep of state 11 at tt had run for five minutes without ending, where each sweep of states 00 and 01 took two to four seconds (`signoff sim signoff/pvtmon.toml model --corner tt,ss_cold --samples 0 -j 2`, commit 167bb98). Every chop state puts each core source on a different cascode, so the source drains and the switch nodes sit elsewhere than in the state-00 power-up, and Newton found each point only by stepping. The model now powers the channel up once for each start temperature and chop state it needs, with the chop lines on the digital supply or ground, and keeps the set of guesses that served for each pair. The block runs at tt then took about 80 s in all.

## Power-up and trim failures over mismatch

Over 12 samples at ss_cold and ff_hot (`signoff sim signoff/pvtmon.toml model --corner tt,ss_cold,ff_hot --samples 12 -j 7`, working tree at 5c63dc1) two kinds of run gave no figure. At ss_cold, sample 8's power-up stopped with a timestep too small in Q1 at 0.36 us, while the supply was still ramping. At ff_hot, samples 1, 4, 7 and 11 found no operating point for the trim current at 1.2 V, because their guesses came from a power-up at the corner's 1.32 V. The power-up now tries a 10 ns largest step and then a 5 us supply ramp before it fails, and the trim runs take their guesses from a power-up at the tester's supply. All 36 sample runs of run E gave a figure.
