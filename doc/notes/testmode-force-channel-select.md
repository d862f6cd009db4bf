# Force-mode benches counted a sense current

## What was seen

After force mode learned to add a selected channel to the forced current, the testmode bench read code_f 85 at tt and 78 at ff_hot where about 180 and 162 were expected, -52 % (`signoff sim signoff/pvtmon.toml psrr stability testmode --corner tt,ss_cold,ff_hot --samples 0 -j 3`).

## Cause

The testmode and force-then-normal benches tied read_sel low, which used to mean nothing in mode 1. read_sel 0 now selects the NMOS replica, so its 1.47 uA was counted with the forced 1 uA.

## Fix

Both benches hold read_sel at 3, which selects no channel. The datasheet's force-mode section says the same for the tester.
