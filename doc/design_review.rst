Design review
=============

The plan was reviewed twice before the circuits were sized, by reading and hand calculation against the specification and the kit's model files. Each finding below names the failing case, how serious it is, the fix, and the bench, printed figure or run that covers it. Items marked pending stand in ``signoff/pending`` until the part that brings them exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NMOS sink drains followed VDD (replica cascode on a VDD-referred line, folds seeing isense). With a 20 V early voltage the supply sensitivity is 0.06, and a replica pushed into triode gives far more, against 0.02.
     - serious
     - Every NMOS sink reaches isense through an NMOS cascode on a ground-referenced line (diode over rppd from a PTAT copy). VDD-referred lines feed PMOS cascodes only.
     - psrr bench at every corner: ``sens_max`` and every sink's drain voltage and saturation margin.
   * - R2
     - The comparator's ramp-side gate takes 1.5 to 3 % of C*VREF, while a pair small enough to avoid that has a 10.5 mV offset.
     - serious
     - Auto-zero during each reset hold with the offset stored on the vref side, so the ramp-side device stays small. Ramp node charge booked at 15 fF.
     - ``make rampload`` (crossing with and without the comparator; 0.16 to 0.20 % extra charge over the three corners in runs of benches/rampload.sp on 2026-12-25), conversion_error_mismatch row.
   * - R3
     - 40 uA cannot buy a 3 ns comparator. The delay is 7 to 20 ns over the slopes, 1 % of the shortest ramp.
     - serious
     - Delay booked at what the bias buys. The sequencer subtracts the synchronizer latency and the mean comparator delay as one fixed count. The first stage is clamped off the rail.
     - ``make cmpdelay`` at 0.93 and 0.24 mV/ns at tt, ss_cold and ff_hot (7.8 to 11.8 ns over slopes and corners in runs of benches/cmpdelay.sp on 2026-12-25); channel bench error.
   * - R4
     - A mirror sized for matching puts several pF on isense. After a high-current channel, a 100-cycle settle leaves the T code up to 6.6 % low, and an empty gate line after idle adds 1 us.
     - serious
     - 400 settle cycles, sel_t held high while idle.
     - Channel bench, whose frame runs N, P, T, which is highest to lowest current at tt and ss_cold. At ff_hot P (2.23 uA) exceeds N (1.99 uA). ``make settle`` (doc/settle_cycles.md, first frame after idle at 100, 200 and 400 settle cycles, ss_cold and ff_hot): every code is the same at the three lengths except T at ff_hot, which follows the larger P current and reads one count high at 100 and 200 cycles (1.2 %) and 0.29 % off at 400. With 400 cycles the frame order does not matter, so N, P, T is kept at every corner.
   * - R5
     - The code does not fall as 1/T, because rppd and the HBT's NF move with temperature (5.3 K low at 100 C from the resistor alone).
     - serious
     - Temperature is read through the kit's nominal R(T) and NF(T).
     - Model run at every corner, pending (``model``).
   * - R6
     - A trim on the quantized force-mode code leaves a 0.31 % scale error, 1.15 K at 100 C.
     - serious
     - The tester finds the capacitance from the forced current at which code_f changes, in 0.05 % steps.
     - Model trim with C swept from 2.7 to 3.3 pF, pending (``model``).
   * - R7
     - Force mode put the tester's pin on isense. With 50 pF and 95 kOhm the time constant is 5 us, so the code reads 14 % low, and a pin at 0 V pulls isense down when the switch closes.
     - serious
     - tb_force closes as soon as force mode is set and stays closed. The tester waits at least 10 time constants before start.
     - testmode bench from the settled force-mode operating point. ``make pinwait`` (benches/pin_wait.sp at ss_cold and ff_hot): from a pin at 0 V the current is within 0.05 % 8.4 to 10.1 us after force mode with 15 pF, 35 to 40 us with 50 pF and 72 to 81 us with 100 pF, which sets the documented wait of 1 us per pF.
   * - R8
     - One kit inverter in each bridge inverted every control, so every code read 255.
     - moderate
     - The bridges drive the controls through sg13g2_buf_1.
     - Channel bench prints ``r8_sel_n_v`` and ``r8_ramp_rst_v`` during the first conversion.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A one-point trim through the mirror counts the mirror's copy error twice (0.51 % gives 1.9 K at 100 C).
     - serious
     - Read mode now measures the sense current itself. The channel is selected, tb_force is closed and the tester holds atest at VDD, so the mirror is off and the pin supplies the current. Reading the mirror's copy through tb_read stays available as mode 3.
     - Read mode in the RTL and the testbus. The channel bench takes its sense currents at the end of each settle (C5 below). The model bench runs the tester's trim with the same steps at every corner and sample, and doc/model_records.md lists the error with and without each fix.
   * - S2
     - A core that never starts, or is held at a small current, is already within 1 % of its final current when VDD crosses 1.14 V and passes with 0 us.
     - serious
     - Settling is judged against VT ln(8)/R1 at the corner, and no figure is printed when the final current is more than 5 % away from it.
     - startup bench at every ramp and corner.
   * - S3
     - The ripple bench tests one supply phase, so the auto-zero and the crossing can see the same half period and cancel.
     - serious
     - The ripple starts before az falls, each channel is repeated at eight phases across one period, and the largest shift is printed.
     - ripple bench.
   * - S4
     - No bench measures conversion error with the extracted core, although the wiring of the drawn core adds charge to the ramp.
     - serious
     - The drawn mirror and replica devices become one subcircuit, extracted in CI and used in the channel bench for conversion_error at every corner.
     - signoff/pvtmon.toml names the layouts of mirror and replica_core, so every channel bench in CI simulates their Magic extraction.
   * - S5
     - The first frame after force mode starts with an empty mirror gate line and reads 6 % high.
     - serious
     - After a test mode ends the sequencer keeps sel_t high and refuses start for 1000 cycles.
     - Sequencer hold-off in the RTL, checked by the logic bench (tests/logic/seq_tb.sv). One transistor run of force mode followed by a normal frame is in doc/force_then_normal.md.

Third review
------------

The first whole circuit was reviewed by reading its netlists, its benches and the waveforms of a typical frame, and by runs outside CI. The revised plan was then read once more by hand calculation. The findings and what covers each one:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The psrr bench held the ramp through the read gate, which drops up to 0.23 V at 1.75 uA (ss_cold). At a pin of 0.6 V the ramp net sat at 0.83 V, where sens_n reads 0.040.
     - moderate
     - The bench wires the blocks as pvtmon with the ramp net brought out (benches/pvtmon_ramp.inc), holds that net at 0.1 to 0.6 V in 0.1 V steps, prints the current and sensitivity of each channel at each level and the worst as sens_max. The mirror is left as sized.
     - psrr bench at every corner in CI, on the extracted core.
   * - C2
     - The ripple row was met only by sampling eight phases, and the comparator alone moved its crossing by 1.6 to 2 mV input-referred under the ripple, because its gain stage was referred to ground while its first stage hangs from VDD.
     - serious
     - The gain stage is a PMOS common source on the first stage's load rail, with an NMOS load whose gate is stored during auto-zero (trip-point store). The offset store on g2 stays on vss. The ripple bench runs 16 phases of one ripple period as successive conversions in one transient, one channel a run.
     - ripple bench at every corner and channel in CI (worst 0.49 % at ss_cold). cmpripple bench (``make comparator``), input-referred shift over 16 phases: 0.17, 1.40 and 0.43 mV at tt, ss_cold and ff_hot. The 0.2 % stretch is missed at ss_cold, pending (``ripple_stretch``).
   * - C3
     - No bench powered up the whole channel, and gp needs 5 to 10 us after VDD crosses 1.14 V on a 1 us ramp.
     - moderate
     - The startup bench powers the core, both op-amp loops, gatebias and the replicas from 0 V with no guesses, judges the core against VT ln(8)/R1 and prints gp's settling time with its final value against VDD - VREF. The core start-up now pre-charges the loop inputs and keeps the op-amp biased. The README states the wait before rst_n is released.
     - startup bench at every corner and ramp in CI.
   * - C4
     - The PTAT sink's regulating amplifier was a loop that no bench broke, and the auto-zero loop was not shown to settle.
     - moderate
     - ptat_core brings out the amplifier output and the cascode gate as two ports, and the stability bench breaks that loop in place next to the two op-amp loops. pm_min_deg covers all three.
     - stability bench in CI. cmpaz bench (``make comparator``): g2 settles within 0.1 mV in 26 to 31 ns and n2 in 16 to 54 ns at tt, ss_cold and ff_hot, against the 4 us hold.
   * - C5
     - The codes were judged against the read-mode current, 0.19 to 0.26 % above the conversion's own sense current at tt.
     - moderate
     - The channel bench takes each sense current at the end of its own settle, at the three steering devices that stay schematic, and the read-mode tail is dropped. The read-mode difference goes to the model.
     - channel bench in CI. The model's run of that difference is pending (``model``).
   * - C6
     - Decks included the standard cells by an absolute path. Guesses were chosen by the supply value, and psrr and stability reached their operating point only through the transient fallback.
     - minor
     - The configuration's [spice] include names $PDK_ROOT. Guesses are chosen by the kit's own process parameter (sg13g2_lv_nmos_ctl), nets above mid-supply are written relative to VDD, and scripts/nodeset.py keeps a set only while Newton converges from it. The comparator's output stage no longer leaves a high-gain node in the operating point.
     - Every bench in CI reaches its operating point by Newton at tt, ss_cold and ff_hot. At the crossings see doc/crossings.md.
   * - C7
     - ``make sim`` ran nine mismatch runs, and ``make sweep`` needed matplotlib.
     - minor
     - ``make sim`` passes --samples 0, and requirements.txt holds every Python package that the project imports, installed by .ci/run.
     - .ci/run on a clean clone with an empty HOME.
   * - C8
     - The bench harness was repeated in channel.sp and testmode.sp, and 38 identical wire-estimate comments.
     - style
     - benches/harness.inc holds the sequencer, bridges and kit buffers, and the wire loads carry one label a group.
     - Reading. The ripple bench drives az and ramp_rst itself, because 16 back-to-back conversions of one channel need its own timing.
   * - C9
     - The PTAT loop op-amp's offset is the one temperature error that the one-point trim cannot remove, 1.36 K per mV at 100 C, and the 8 by 8 um pair gave 2.1 mV 3 sigma.
     - serious
     - A separate loop op-amp (ip/opamp_ptat.spice) with a 64 by 32 um pair in weak inversion and a degenerated PMOS load.
     - ``make ptatmm`` (ptat_mismatch bench, 30 samples at tt), pending (``ptat_opamp_offset``) with 17 recorded attempts in doc/notes/ptat_core-opamp-offset.md. The figures are in the README.
   * - X1
     - Found at the crossings: at 1.14 V and 100 C the replica cascodes XMNC and XMFC were in triode, and sens_max read 0.085 (ss_hot) and 0.065 (ff_hot_low).
     - serious
     - The cascode gate line comes from a copy of the NMOS sink, so the sink drains follow the sink's own saturation voltage.
     - ``make crossings``. Every replica device is saturated at all nine corners. The P channel still reads above 0.02 at those two crossings, pending (``crossing_psrr_hot_low``).
   * - X2
     - Found at the crossings: the NMOS replica carried 2.71 uA at ff, -20 C, 1.32 V, above the 0.8 to 2.5 uA window.
     - moderate
     - XMNS lengthened from 14 to 19 um, so its current spans 1.04 to 2.05 uA over all nine corners.
     - replica_core configuration at its corners, ``make crossings``.
   * - X3
     - The PTAT fold cascode XMNFC is in triode at ff_hot.
     - minor
     - No change: the copy XMNS is held at the drain voltage of XMNF by the sink's regulating amplifier, so the copy does not move (doc/notes/ptat_core-fold-cascode-triode.md).
     - margins bench, psrr and stability at tt and ff_hot.
   * - X4
     - Found at the crossings: at 1.32 V and -20 C the channel benches reach no operating point by Newton, and the comparator alone finds none at ff there. Start-up takes 5.7 us at both. At ss, 1.14 V, -20 C with bcs passives testmode finds no operating point and cmpdelay needs the transient fallback.
     - moderate
     - Not mended yet.
     - ``make crossings``, pending (``crossing_cold_high_supply``, ``crossing_ss_cold_bcs``).

Model and logic
---------------

The model, the logic bench and the flow were read against the specification and run at the three corners. The findings and what covers each one:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A change of mode during a frame left it running: mode 1 during the P conversion counted the forced current into code_p and set valid.
     - serious
     - The sequencer records the frame's mode, aborts the frame on any change, and writes the three codes with valid at its end.
     - logic bench (tests/logic/seq_tb.sv, five abort cases), doc/notes/pvtmon_seq-mode-change-abort.md.
   * - M2
     - The temperature current's ratio I(100 C)/I(27 C) spread by 0.3 % sigma over mismatch, 1.1 K at 100 C, because the fold mirror's mismatch moves with gm/I.
     - serious
     - Fold mirror 4 by 32 um (doc/notes/ptat_core-fold-mismatch-temperature.md).
     - ptat_mismatch bench (ratio_sink), model bench samples.
   * - M3
     - The kit's nominal law puts I(100 C)/I(27 C) at 1.2388, the channel at 1.2406, so readings at 100 C come out 0.6 K high.
     - moderate
     - None. The tester applies the kit's published law (doc/notes/model-readout-law.md).
     - model bench, doc/model_records.md.
   * - M4
     - The kit's HBT area mismatch moves the temperature current by about 5 % sigma, and at ss_cold 2 of 12 samples leave the window at -20 C, where the code overflows.
     - serious
     - Not mended yet. A larger HBT array or a shorter R1 are the candidates.
     - model bench, pending (``pvtmon:spec:temperature_error``).
   * - M5
     - The logic's power at 100 MHz is about 0.77 mW from the flow's report, against the 40 uA estimated in the plan.
     - minor
     - None. It is reported beside the analog supply current in the datasheet.
     - ``make flow``.

Temperature channel
-------------------

The first complete channel met every transistor, logic and flow row but the temperature error, which read 3.84, 11.80 and 3.05 K (mean + 3 sigma of 12 samples) at tt, ss_cold and ff_hot against 3 K. The model's block runs and runs of the model at other corners showed T1 to T8, and a review of the revised plan by hand calculation found D1 to D5. The findings and what covers each one:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The threshold mismatch of the PMOS core sources, the core copy and the NMOS fold, in weak or moderate inversion, adds a constant to dVBE like the op-amp's offset. I(100 C)/I(27 C) of the temperature sink spread by 0.0019 sigma, 0.57 K at 100 C, which the one-point trim cannot remove.
     - serious
     - Four equal core sources rotate through the Q1 branch, the R1 branch, the temperature copy and a bias copy, and the fold diode and sink trade places, on the sequencer's Gray chop counter (doc/notes/ptat_core-chopped-sources.md). The loop op-amp's load devices trade places on chop0, so only the pair's offset remains (doc/notes/opamp_ptat-load-chop-bias-floor.md). Nothing switches at va or vb, since the first op-amp chopper failed there (doc/notes/opamp_ptat-chopper.md).
     - ``make ptatmm`` (ratio_sink over the mean of the four chop states, 30 samples), temperature_error.
   * - T2
     - The kit's nominal rppd and HBT terms are not the chain's law: 2.72 and 2.85 K worst in the plain runs at tt and ss_cold, where a bare 1/T law read 1.43 and 1.54 K.
     - serious
     - The channel's own law, the temperature as a cubic in code(27 C)/code, fitted on the plain model run at tt by model/fit_law.py and committed with its origin in model/readout_law.json. Every corner and sample reads through it.
     - temperature_error at every corner, the fit's residue in model/readout_law.json.
   * - T3
     - One and eight HBT instances give the temperature current 7 % sigma, and two of 12 samples at ss_cold left the window at -20 C and overflowed.
     - serious
     - Q1 and Q2 are 8 and 64 unit instances in common centroid, R1 set for 2 % more current (D5).
     - model bench at ss_cold with 12 samples, which prints code_t at -20 C and at 100 C.
   * - T4
     - The read-mode current sat 0.08 to 0.43 % above the conversion's own, and the typical correction left 0.9 K at ff_hot.
     - moderate
     - The trim value is the channel's own unquantized code at 27 C, found in force mode with the temperature channel selected (D3). Read mode is no longer part of the trim.
     - model bench (trim_residue_counts), benches/force_channel.sp at tt.
   * - T5
     - The model counted 0.3 to 0.6 cycles short, because it left out the reset switch's charge at release, and code_t_diff_lsb was 1 at every corner.
     - moderate
     - A release block run (az falls, then the reset switch opens, at the corner's temperature) gives the charge lost at release, and the model adds its time. The model prints the unrounded difference code_t_diff_cycles.
     - model_agreement, code_t_diff_cycles.
   * - T6
     - At the kit's fs corner the model bench found no operating point by Newton, because its guesses were files made at the three locked corners.
     - moderate
     - The model powers the channel up from 0 V in its own run folder, once for each start temperature and chop state, and every DC run takes its guesses from there (doc/notes/model-powerup-guesses.md).
     - ``make model``, which runs the model at the kit's process corners at 27 C and at the crossings into doc/model_records.md.
   * - T7
     - The PTAT loop kept 60 to 78 degrees of phase margin, but its gain margin was 4.1 to 4.4 dB, and 3.1 to 4.6 dB over mismatch.
     - serious
     - The op-amp's bias no longer follows vg, which removes the local path that held the margin, and the compensation is 5.4 pF with 138 kOhm (doc/notes/opamp_ptat-load-chop-bias-floor.md).
     - stability bench, which prints every loop's gain margin; rows gain_margin and gain_margin_mismatch of signoff/pvtmon.toml (10 dB).
   * - T8
     - gp sits 10.9 mV sigma off VDD - VREF over mismatch, so the P replica current spreads by 7.7 % sigma and the P code cannot tell fs from tt at 3 sigma.
     - serious
     - Not mended yet.
     - pending (``pmos_drive_mismatch``).
   * - D1
     - A chop between two conversions of a frame cancels the offset in code_t, but a trim on one phase carries it, 7 K per mV at 100 C.
     - serious
     - The core chops inside every conversion, and each ramp is released at the start of a chop period, so code_t and the trim see the same mean.
     - logic bench (every release at the start of a chop period, the chop lines against the Gray sequence), temperature_error.
   * - D2
     - The rounded mean of two conversions released on opposite clock edges errs by up to 0.75 count.
     - serious
     - No code is averaged. Each code comes from one conversion.
     - logic bench (codes against the channel model).
   * - D3
     - Gain and current from two forced levels leave the comparator delay as a third unknown, and one conversion a step sees 0.1 to 0.3 LSB rms of noise.
     - serious
     - The tester takes the first two code_f transitions above zero forced current with the temperature channel selected, each the 50 % point of 256 conversions, and extrapolates 1/code back to zero forced current. The model runs this sequence with the comparator's noise estimate.
     - model bench (trim_residue_counts), benches/force_channel.sp, logic bench (force mode with each read_sel, an abort on a change of read_sel, overflow).
   * - D4
     - Chopping the op-amp and the sources leaves the fold and the core copy, about 0.2 mV each.
     - moderate
     - The copy rotates with the sources and the fold devices trade places, so one target holds for the whole path: ratio_sink sigma at most 0.00052 over 30 samples.
     - ``make ptatmm``.
   * - D5
     - npn13G2 mismatch is drawn once per instance. 4 and 32 instances leave the code at -20 C at ss_cold at 260 at 3 sigma.
     - moderate
     - 8 and 64 instances. ovf and code 255 at the end of the count, in normal and in force mode.
     - model bench at ss_cold (code_t_m20), logic bench overflow cases.
   * - D6
     - Between the ramp decades the core starts up in up to 10.4 us, since x can rise while va is still short of its working level.
     - serious
     - Not mended yet (doc/notes/ptat_core-startup-between-decades.md).
     - pending (``startup_ramps``).
