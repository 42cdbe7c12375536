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

The ibn ratio holds, because its five reference units average out. The PMOS side is worse, because P1 is one small unit. A larger PMOS unit was tried and lost the ratio row at ff 1.0 V 70 C to gate tunnelling (`bias-unit-tunnelling-at-low-current.md`). The lever left was a vbp branch of two units.

A vbp branch of two NMOS units into a PMOS diode of two units, which makes ibp a copy of two units from two, was simulated and not kept (`signoff sim signoff/offline/necia_offline.toml bias_ratio bias_mismatch -j 2 --schematic`, at tt, ss_cold, ff_hot and the four crossings). It cut σ(ibn / ibp) to 1.14 % at tt and 1.25 % at ss_cold, and σ(ibp / I(iref)) to 1.07 % and 1.17 %, for 20 nA more from vdda. ibp then read up to +0.63 % at ff_hot and ff_hot_wcs, at 50 nA with ibp held at 0.2 V, against the ±0.6 % row and +0.48 % with the one-unit branch. ibp stayed within -0.23 % and +0.15 % at the other corners, and ibn within -0.26 % and +0.29 % everywhere. The likely cause is that the gate tunnelling on vbp, which lowers the diode current, is shared by two diode units, so it no longer offsets the output conductance of the PMOS units at 10 nA each. The bias keeps the one-unit vbp branch.

## Layout

![necia_bias](../images/necia_bias.png)

`layout/necia_bias.tcl` draws the cell at 101.6 um by 100.9 um (10,251 um², `necia_bias.area_um2`). Each unit is one row, so every mirror's reference and output units are interdigitated within one block of rows, with a dummy row at each end whose terminals are all on the rail.

| block | rows, bottom to top | row |
|---|---|---|
| NMOS mirrors | dummy, N1, N2, N1, N3, N1, N4, N1, N2, N1, dummy | five segments, the top device and the two cascodes, source on the vss bar at the left, 7.4 um pitch |
| PMOS mirrors | dummy, P2, P1, P2, P3, dummy | three segments and the top device, source on the vdda bar at the left, 10.4 um pitch |

The NMOS block is 80 um wide and sits left of the PMOS block. Substrate and well tap rows lie between every pair of rows. Every row's stack gates meet on one Metal1 line and reach ngate or vbp through a Metal2 column over the middle segment, and the cascode gates reach iref through a column over the first cascode. The output drains leave at the cascode end on Metal2 columns, one for each branch, to a row of switches above each block. That row holds the output cuts and the ngate, iref and vcasn parks over the NMOS block, and the vbp and vcasp pull-ups and the ibp cut over the PMOS block. pd, pd_b, vbp, vcasp and vcasn run on Metal3 above them. The vcasn generator is one row of nine devices below the NMOS block, and the vcasp generator one row in its own well below that.

| port | layer | place |
|---|---|---|
| `iref`, `ibn`, `ibp` | Metal2 | top edge |
| `pd`, `pd_b` | Metal3 | left end of their lines, at the top |
| `vcasn`, `vcasp` | Metal2 | columns at the right edge |
| `vss` | Metal1 | bar at the left |
| `vdda` | Metal1 | bar left of the PMOS block |

Magic extracts 141 devices: the schematic's 117 and the 24 devices of the four dummy rows, which LVS drops. `signoff run signoff/necia_bias.toml --out build/bias-run -j 2` ends SIGNOFF PASS with no DRC violation in the kit's KLayout deck, 117 devices and 9 ports matched, and 507 fF of extracted wiring. The extracted cell gives, from `bias_ratio` (worst over 50, 100 and 200 nA and both output levels):

| condition | ibn error | ibp error |
|---|---|---|
| tt | -0.06 % to -0.04 % | -0.01 % to +0.06 % |
| ss_cold, wcs or bcs | -0.04 % to -0.03 % | -0.03 % to -0.01 % |
| ff_hot, bcs or wcs | -0.16 % to +0.31 % | -0.06 % to +0.50 % |
| ss 1.32 V 0 C | -0.02 % to -0.01 % | +0.09 % to +0.12 % |
| ff 1.0 V 70 C | -0.23 % to +0.11 % | -0.26 % to +0.02 % |

The figures are from `signoff sim signoff/offline/necia_offline.toml bias_ratio bias_mismatch -j 2`, which now takes the drawn bias, and the sign-off run judges the first three lines with the same extremes. `bias_mismatch` gives the same figures as the schematic, since it measures replicas of the units. With the drawn DAC as load, `signoff sim signoff/offline/necia_offline.toml bias_supply bias_wakeup --corner tt,ss_cold,ff_hot -j 2` gives 100.8 nA from vdda for the extracted bias at tt, 100.4 nA at ss_cold and 101.1 nA at ff_hot, 0.48 nA in power-down at ff_hot, and ibn and ibp within 1 % of their final values 23.6 to 32.5 us after release. The crossings of the supply and wake-up benches were not run on the extracted cell.
