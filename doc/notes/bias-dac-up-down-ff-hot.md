# DAC up and down at ff_hot, with an untrimmed bias

## Failure

With ibn and ibp within 0.01 % of each other at ff_hot, the DAC's up current reads 0.36 % below its down current there (20.178 nA against 20.251 nA from 100.966 nA into iref, `benches/blocks/iref_input.sp`). The design target is within 0.25 %. Against a fifth of its own reference, the DAC's NMOS side reads +0.21 % and its PMOS side -0.16 %. The first cut's bias hid this, because its widened stacks set ibn 0.32 % above ibp at ff_hot. At the other conditions, up and down agree within 0.16 %. Each is within -0.28 % to +0.29 % of a fifth of I(iref), inside the ±0.6 % budget.

## Fix

This is not in the bias, and widening a bias output to hide it again would be a trim of the kind that F1 removed. The DAC's own ratios at ff_hot are left to the DAC's designer.
