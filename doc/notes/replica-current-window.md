# NMOS replica current above its window at ff, -20 C

## What was seen
The replica_core bench of `make crossings` (benches/outside.toml) read 2.71 uA for the NMOS replica at
ff_cold (ff, 1.32 V, -20 C), above the 0.8 to 2.5 uA window in which the mirror's copy is held. At the
three locked corners it read 1.75 to 1.97 uA, so the configuration of the drawn block had passed.

## Cause
XMNS runs at VGS = vref = 0.6 V, above its zero-temperature-coefficient point, so its current rises
as the die cools, and most at the fast corner. Its 14 um length put the spread over all nine corners
at 1.38 to 2.71 uA, centred well above the window's geometric middle of 1.41 uA.

## Fix
XMNS and its copy XMRS in the cascode line were lengthened to 19 um, and XMRQ with them to keep its
current-density ratio. The NMOS current now spans 1.04 to 2.05 uA over the nine corners
(`signoff sim benches/outside.toml replica_core --corner ... --schematic` and `signoff sim
signoff/replica_core.toml replica_core --schematic` on 2026-12-25), and the drawn block passes its
configuration with 0.93 to 2.21 uA for both replicas in CI. The N code at tt moved from 93 to 123.
