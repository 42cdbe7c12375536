# DAC reference cascode headroom

## Failure

The drawn DAC needs each half unit as its own stack, and the extracted core must stay near 370 devices, so the NMOS half units were first shortened from ten 0.4 um segments to eight or six, each with its own 0.25 um by 20 um cascode (two segments). At ff_hot the sink then read high against a fifth of the current entering from `ibp`, well outside the DAC's ±0.3 % share of the reference budget. The figures below come from `benches/blocks/dac_current.sp` on netlists with separate half-unit stacks, at ff_hot, before the layout was drawn.

| NMOS half unit | cascode half unit | down_error_pct |
|---|---|---|
| 0.5 x 100 um (10 segments) | 0.25 x 20 um | +0.10 |
| 0.4 x 80 um (8 segments) | 0.25 x 20 um | +0.48 |
| 0.3 x 60 um (6 segments) | 0.25 x 20 um | +0.99 |
| 0.4 x 80 um (8 segments) | 0.15 x 20 um | +0.86 |
| 0.4 x 80 um (8 segments) | 0.25 x 5 um | +0.04 |

## Cause

The reference cascode was starved. At ff_hot the mirror gate (`ibp`, the reference cascode's drain) sits at 0.23 V, while the bias's vcasn holds the mirror drains near 0.16 V, so the reference cascode had about 70 mV across its two segments and worked in triode. The output cascode stayed saturated, and the output mirror drains sat 14 mV to 18 mV above the reference ones. Shorter mirror segments have a larger output conductance and turn that difference into more current. A narrower cascode did not help, because the narrow-width effect left its gate-source voltage unchanged (0.177 V at the output mirror drain with either width).

## Fix

Each cascode half unit is one 0.25 um by 5 um segment. Its threshold is higher than that of a 20 um device, because the threshold rises as the channel shortens in this kit, so the same vcasn sets the mirror drains lower and the reference cascode saturates. The eight-segment half units then read within 0.11 % at every corner, and the output cascode gains headroom at the low end of the node range (`dac-sink-compliance.md`). The short cascode also saves one device in each stack. The NMOS mirror share of the up/down mismatch rises from 0.61 % to 0.78 % (sigma, `benches/blocks/dac_mismatch.sp` at tt on the schematic), which leaves the whole ratio at 1.20 % against the 1.5 % budget.
