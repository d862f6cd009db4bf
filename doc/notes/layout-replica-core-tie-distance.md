# Replica core beyond the LU.b tie distance

## What was seen
After XMNS and its dummies were lengthened from 14 to 19 um, the kit's DRC deck still passed, but the
project's rule script (`make rules`) reported three N+ areas of replica_core at up to 20.88 um from the
nearest substrate tie, against 20 um. The first clean-clone CI run after the change failed on it.

## Cause
The only ptap of the NMOS group ran as a strip along the left of the column, so the right-hand ends of
the 19.68 um diffusions lay more than 20 um from it.

## Fix
A ptap row now sits under the three long devices (layout/replica_core.py). The worst distance is
11.88 um, DRC and LVS still pass, and the block grew from 1886 to 1965 um2.
