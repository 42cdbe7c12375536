# Bias iref headroom

## Failure

Design review F4: a generator with a PMOS output fed from vdda needs about 0.35 V across it to stay saturated, so the `iref` pin must sit at most vdda - 0.35 V. The cascoded diode of `bias-mirror-drain-level.md` put iref one short-channel diode (two 0.5 um by 0.13 um devices, gate on iref) above ngate, and that diode needs 0.43 V to 0.53 V at 100 nA in the slow corner. With the shared generator of `benches/sources.inc`, iref sat at 0.828 V at ss 1.0 V 0 C, 0.172 V from vdda, and 0.47 V to 0.79 V from vdda at the other corners.

## Fix

The input cascode MC1 is one 1 um by 10 um NMOS, still diode-connected on iref. Long NMOS devices in this kit have a low threshold, so its gate-source voltage at 100 nA is 0.21 V to 0.34 V. The reference stack was also moved to a higher W/L (`bias-gate-tunnelling.md`), which lowers ngate to 0.14 V to 0.25 V. iref now sits 0.41 V from vdda at ss 1.0 V 0 C and at least 0.41 V at every corner and crossing:

| condition | iref headroom (V) |
|---|---|
| tt 1.2 V 27 C | 0.720 |
| ss 1.0 V 0 C, wcs or bcs passives | 0.415 |
| ff 1.32 V 70 C, bcs or wcs passives | 0.966 |
| ss 1.32 V 0 C | 0.734 |
| ff 1.0 V 70 C | 0.646 |

A long cascode cannot also be the power-down cut, because it conducts with its gate at vss. Each output path therefore has its own pair of 0.3 um by 0.13 um NMOS in series on pd_b above its cascode (`bias-output-cut-leakage.md`). `benches/blocks/iref_input.sp` feeds iref once from a PMOS mirror of kit devices and once from the shared generator. The DAC currents per nA entering iref agree within 0.008 % at every condition, and the mirror's output has the same headroom as above.
