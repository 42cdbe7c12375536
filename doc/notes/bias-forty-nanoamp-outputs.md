# Bias at 40 nA outputs

## Design

`necia_bias` hands the DAC two fifths of the current that enters `iref`. Every mirror is built from one NMOS unit and one PMOS unit, so each ratio is a count of units and the layout can interdigitate them.

| unit | devices | gate area |
|---|---|---|
| NMOS, 20 nA | five 3 um by 10 um segments, a 5 um by 2 um top, two 1 um by 10 um cascodes in series (gates on iref) | 160 um² plus 20 um² of cascode |
| PMOS, 20 nA | three 8 um by 2 um segments, an 8 um by 1 um top | 56 um² |

| branch | units | current | supply |
|---|---|---|---|
| N1, reference diode with its cascodes (MC1A to MC1E) | 5 NMOS | I(iref) | iref |
| N2, `ibn` | 2 NMOS | 0.4 I(iref), sunk | DAC |
| N3 into the PMOS diode P1 | 1 NMOS, 1 PMOS | 0.2 I(iref) | vdda |
| P2, `ibp` | 2 PMOS | 0.4 I(iref), sourced | vdda |
| N4 into the vcasp generator | 1 NMOS | 0.2 I(iref) | vdda |
| P3 into the vcasn generator | 1 PMOS | 0.2 I(iref) | vdda |

The reference diode is five units in parallel, each with its own diode-connected cascode, and each output is two units whose cascode drains join above their stacks. The vcasn and vcasp generators are unchanged replicas of the DAC cascodes at 20 nA, and the power-down cuts and parks are the same devices as before (`bias-output-cut-leakage.md`).

## Figures

All figures are from the schematic. `benches/blocks/bias_ratio.sp` feeds `iref` from the shared generator at 50, 100 and 200 nA and holds ibn at 0.2 V and 0.5 V below vdda and ibp at 0.2 V and 0.5 V, which brackets the levels that the DAC's reference diodes present (ibn 0.26 V to 0.41 V below vdda, ibp 0.22 V to 0.35 V). Each line is the worst over the three currents and both levels (`signoff sim signoff/offline/necia_offline.toml bias_ratio --schematic`).

| condition | ibn error | ibp error | iref headroom, 200 nA |
|---|---|---|---|
| tt | -0.06 % to -0.04 % | -0.07 % to +0.04 % | 0.696 V |
| ss_cold, wcs or bcs | -0.04 % to -0.03 % | -0.04 % to -0.03 % | 0.388 V |
| ff_hot, bcs or wcs | -0.16 % to +0.31 % | -0.11 % to +0.48 % | 0.946 V |
| ss 1.32 V 0 C | -0.02 % to -0.01 % | +0.07 % to +0.11 % | 0.708 V |
| ff 1.0 V 70 C | -0.23 % to +0.11 % | -0.38 % to -0.12 % | 0.626 V |

The errors are against 0.4 of the current that enters iref. The headroom is least at 200 nA and is 0.50 V at 50 nA at ss_cold. At 100 nA the errors stay within -0.38 % and +0.05 %, and the largest figures at ff_hot come from the 50 nA point, where the stacks run deepest in weak inversion.

`benches/blocks/bias_supply.sp` with the present DAC gives 100.7 nA from vdda for the bias at tt (0.121 uW), 100.4 nA at ss_cold and 101.1 nA at ff_hot, against 239.9 nA before. In power-down the bias draws 0.51 nA at ff_hot. `benches/blocks/bias_wakeup.sp` gives ibn and ibp within 1 % of their final values 22 to 31 us after release at tt, ss_cold and ff_hot. Both benches still load the present DAC, which now receives 40 nA.

## Mismatch

`benches/blocks/bias_mismatch.sp` (Pelgrom estimate from simulated sensitivities) gives, against the first drawn bias with its 100 nA units:

| figure | before, tt | now, tt | now, ss_cold |
|---|---|---|---|
| σ(ibn / I(iref)) | 0.54 % | 0.62 % | 0.67 % |
| σ(ibp / I(iref)) | 0.80 % | 1.34 % | 1.47 % |
| σ(ibn / ibp) | 0.80 % | 1.40 % | 1.53 % |

The ibn ratio holds, because its five reference units average out. The PMOS side is worse, because P1 is one small unit. A larger PMOS unit was tried and lost the ratio row at ff 1.0 V 70 C to gate tunnelling (`bias-unit-tunnelling-at-low-current.md`). The lever left is a vbp branch of two units, which gives about 1.1 % for 20 nA more from vdda.
