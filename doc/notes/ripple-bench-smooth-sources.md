# Ripple bench with breakpoint-free sources

## What was seen

The ripple bench is the longest run of CI: 663 s for the P channel at tt when run alone, with 129,722 accepted time points over 54 us (2.4 a nanosecond), and up to 14 minutes at ss_cold, where the slots are 22 chop periods long. Every edge of the 25.3 MHz square wave and of the two chop lines is a breakpoint of a pulse source, and after each breakpoint ngspice cuts its step to a tenth of the smaller of the last step and the gap to the next breakpoint, then lets it grow again.

The supply square wave and the chop lines were written as B sources of the same period, level and 10 to 90 % edge time (200 ps and 100 ps), each edge a tanh of a sine, with no breakpoints. Run alone at tt on the P channel, with the same deck otherwise:

| Sources | Accepted points | Analysis time | shift_max_pct |
|---|---|---|---|
| pulse sources (the bench) | 129,722 | 663 s | 0.2503 |
| ripple as a B source | 107,857 | 683 s | 0.2279 |
| ripple and chop lines as B sources | 100,997 | 764 s | 0.2327 |

The smooth edges took fewer points but more Newton iterations at each, so neither variant was faster, and their edge shape moved the figure by 0.02 % of 0.25 %. The bench keeps its pulse sources.

A first try of the B sources printed a shift of 0.003 %: the ripple on the supply was 54 uV, not 15 mV. In a B source's expression, numparam puts a braced expression in place without parentheses, so `x/{2*pi*f*t}` reads as `x/2*pi*f*t`. Each braced term of the expressions above had to be put inside parentheses, and a bench that writes one must check the waveform it makes.

## Fix

None in the circuit. The ripple bench now runs 16 phases when its slot is 17 chop periods (step 0.816 of a ripple period): the 16 phases leave no gap over 0.08 of the period, and the two more that it ran before left that gap as it was, while the repeat slot now comes back within 0.056 of a period of the first phase, where it sat 0.31 of a period away before. Slots of 22 periods keep 18 phases. doc/notes/ci-run-time.md has the time that this saves.
