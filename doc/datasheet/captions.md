# Datasheet figure captions

## Sense mirror copy error (mirror_copy.png)

Copy error of the extracted sense mirror (output against input current) as its output is swept from 0 to 0.9 V with 0.8 and 2.5 uA in, at tt, ss_cold and ff_hot, the dotted line marking the 0.6 V top of the ramp. The curves come from the mirror copy-error bench with two sweeps to 0.9 V appended, run on 2026-12-26 by `python3 scripts/datasheet_curves.py` as `signoff sim build/datasheet/config/mirror_curve.toml mirror_curve --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/datasheet/mirror`.

## Crossing-time shift under supply ripple (ripple_phase.png)

Ramp crossing-time shift of each channel against the phase of a 30 mV pp, 25.3 MHz supply square wave at the conversion's release, at tt, ss_cold and ff_hot. Each point is one conversion of the bench, placed at its own phase: 16 phases 0.816 of a period apart on slots of 17 chop periods, 18 phases 0.056 apart on slots of 22, and the repeat slot. Where the curve is steep the worst shift can lie between two points. The curves come from the supply ripple bench, read from run G, the CI run of add46d0 on a clean clone.

## Start-up (startup.png)

PTAT core current and gp after VDD crosses 1.14 V for 1 us and 1 ms supply ramps at tt, ss_cold and ff_hot, the dotted lines giving VDD - VREF, which gp settles to. The curves come from the start-up bench, read from run G, the CI run of add46d0 on a clean clone.
