# Bias layout probe net

## Failure

The first full `signoff run signoff/necia_bias.toml` on the drawn bias passed DRC and LVS, but both ratio rows gave no value. ngspice stopped on `v(xlow100.xbias.nn2a_d)`, which `bias_ratio.sp` prints as the N2 stack drain.

## Cause

The extracted netlist carries a schematic net name only where netgen pairs the net with one net of the schematic. The two ibn units are equal stacks whose cascodes join, so nn2a_d and nn2b_d can be exchanged, and both came out under Magic's own names. ngate, vbp and nn3_d, which have no twin, kept theirs.

## Fix

The script labels the top drain of the lower ibn row `nn2a_d` on Metal1 in the top cell, without a port. The run then ends SIGNOFF PASS with the ratio rows on the extracted cell.
