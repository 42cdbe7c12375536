# Mid-rail with two dividers

`necia_midrail` sets vmid at half of vdda from two rhigh dividers in parallel and decouples it with 10 pF of cap_cmim. The always-on divider stays in between clamps, and its Thevenin resistance sets how far the DAC's dump current, which averages the sensor current, moves vmid from vdd/2. The stiff divider is switched in only while `clamp` is high and `pd` low, that is for 7.5 of the 136 clocks of a trial and through the wake count, and carries the clamp's charge share and the wake-up.

## Circuit

| part | contents | resistance at tt |
|---|---|---|
| always-on divider | 24 segments, 12 above vmid and 12 below | 3.5 Mohm, Thevenin 0.88 Mohm |
| stiff divider | 16 segments, 8 above vmid and 8 below | 2.3 Mohm, 0.35 Mohm in parallel with the always-on one |
| supply cuts | two stacked 0.8 um by 0.13 um PMOS on `pd` above each divider, and one more on `clamp_b` above the stiff one | |
| bottom cut | two stacked 1 um by 0.13 um NMOS on `clamp` and `pd_b` below the stiff divider | |
| decoupling | eight cap_cmim units of 28.8 um, 10.1 pF | |

Every segment is the same 0.5 um by 45 um rhigh, so that each level is set by segment count and the layout can interleave the halves. The always-on divider's count was chosen for the 25 mV offset budget at ss_cold, where rhigh is about 33 % above tt (wcs and TC1 at 0 C). The cuts are short and stacked for leakage, and 0.8 um wide, so that their drop moves vmid by less than 1 mV. The stiff divider is cut at both ends when it is out, since its lower half would otherwise load vmid. In power-down both dividers are cut at the top, and the always-on lower half stays on vss, so vmid falls to vss rather than floating.

| port | direction | use |
|---|---|---|
| `vdda`, `vss` | supply | |
| `pd`, `pd_b` | input | power-down and its complement, from the core's kit buffers on vddd |
| `clamp`, `clamp_b` | input | clamp and its complement, from the core's kit buffers on vddd |
| `vmid` | output | mid-rail level, DAC dump return |

## Layout

![necia_midrail](../images/necia_midrail.png)

`layout/necia_midrail.tcl` draws the 40 segments in one row at a 1.62 um pitch, with a dummy segment on vss at each end. The pitch places each segment's guard ring exactly over its neighbour's. The always-on halves stand in ULLU groups, three groups either side of the stiff divider's four, so the row is symmetric about its centre and every upper and lower half shares that centre. Each half is one series chain in row order, joined alternately at the bottom and top of the row on Metal3 tracks, one track per chain and side. The PMOS cuts stand at the row's left end and the NMOS cuts at its right end. The decoupling array sits below the row, with the top plates joined on TopMetal1 and taken up to the vmid track on a Metal4 column, and the bottom plates joined on Metal5 and taken to the row's vss strap up the left side.

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). The script writes both, 0.18 um about each segment's poly, into a small GDS cell, reads it back with `gds readonly true` and places it over the row, so that Magic copies those layers into the output unchanged.

| port | layer | place |
|---|---|---|
| `pd`, `clamp_b` | Metal3 | left edge, beside the PMOS cuts |
| `clamp`, `pd_b` | Metal3 | right edge, beside the NMOS cuts |
| `vmid` | Metal4 | right of the row, on the drop to the capacitors |
| `vdda` | Metal1 | left end of the PMOS guard rings |
| `vss` | Metal5 | bottom strap of the capacitors |

`signoff run signoff/necia_midrail.toml --out build/mid` ends in SIGNOFF PASS: no errors in the kit's KLayout deck, an LVS match in netgen, and the `midrail_level` row on the extracted cell. The cell measures 16,104 um². The extraction adds 60 fF of wiring to vmid.

## Results

From `signoff sim signoff/necia_midrail.toml midrail_level`, on the extracted cell (the schematic gives the same figures to 0.1 mV, since the extraction is capacitance only). The kit's resistor model has no mismatch, so the level departs from half the supply only by the drop across the cuts.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vmid / vdda − 0.5, clamp open | −0.067 % | −0.078 % | −0.047 % |
| vmid / vdda − 0.5, clamp closed | −0.100 % | −0.115 % | −0.105 % |
| Thevenin resistance, clamp open | 0.877 Mohm | 1.166 Mohm | 0.595 Mohm |
| Thevenin resistance, clamp closed | 0.351 Mohm | 0.467 Mohm | 0.239 Mohm |
| vmid − vdd/2 at +19 nA / −19 nA into vmid | +15.9 / −17.5 mV | +21.4 / −22.9 mV | +10.7 / −11.9 mV |
| vmid − vdd/2 at +20 nA / −20 nA into vmid | +16.7 / −18.4 mV | +22.5 / −24.1 mV | +11.3 / −12.5 mV |
| supply current, clamp open | 0.342 uA | 0.214 uA | 0.555 uA |
| supply current, clamp closed | 0.854 uA | 0.535 uA | 1.382 uA |
| power-down current, vmid | 0.020 nA, 0.09 mV | 0.0002 nA, 0.005 mV | 1.16 nA, 1.7 mV |

Averaged over a trial at tt (7.5 of 136 clocks with the stiff divider in) the mid-rail draws 0.370 uA, 0.44 uW at 1.2 V, against 0.45 uA as first drawn. The always-on part alone is 0.342 uA. Any always-on divider that keeps vmid within 25 mV at 20 nA at ss_cold draws at least about 0.32 uA at tt, so the mid-rail budget of 0.25 uA cannot be met by a divider. A class-AB follower from a high-resistance divider is the design that could.

`benches/model/midrail.sp` prints `mid_conductance_clamp` and `mid_capacitance_clamp` beside the open-clamp figures, measured with the mid-rail's own clamp inputs high and the integrator's switches open. In the model's command bench at tt (`signoff sim signoff/necia.toml model --corner tt`, extracted mid-rail) these were 2.85 uS and 10.13 pF, against 1.14 uS and 10.19 pF with the clamp open. The model itself does not read the clamp figures yet; it gave 40.8 dB SNDR and 0.13 LSB DNL at tt in that run, with R_th 0.877 Mohm.

Whole-circuit runs through `signoff sim signoff/necia.toml`, with the bias on the schematic and the other analog cells extracted:

| bench | corner | mid-rail | result |
|---|---|---|---|
| wakeup | ss_cold | schematic | 59.4 us; vmid settled −10.5, −1.1 and +8.2 mV from vdd/2 at −20, 0 and +20 nA |
| wakeup | ss_cold | extracted | 59.6 us; vmid settled −10.5, −1.1 and +8.2 mV from vdd/2 |
| sleep | ff_hot | schematic | 3.97 nA |
| sleep | ff_hot | extracted | 3.97 nA |
| wakeup | tt | extracted | 43.4 us; vmid settled −8.2, −1.2 and +5.8 mV from vdd/2 |
| wakeup | ff_hot | extracted | 30.0 us; vmid settled −6.0, −1.2 and +3.5 mV from vdd/2 |
| conversion, +15 nA | tt | extracted | code 111 (−1 LSB, analog error −0.26 LSB), 0.993 uW of analog power |
| conversion, −19 nA | ss_cold | extracted | code 3 (−0.2 LSB, analog error +0.24 LSB), 0.702 uW |

The first drawn mid-rail gave 110 to 118 us and 3.24 nA in the same benches, and the first drawn circuit took 1.12 uW at tt and 0 nA. The macro's analog power at tt and +15 nA is now 0.99 uW, against the plan's 0.8 uW, so the bias and DAC references must carry the rest. The wake count of 160 clocks now covers the slowest wake-up by far more than 25 %. The sleep current rises by about 0.7 nA, the leakage of the two cut paths at ff_hot, and stays well within its 20 nA limit.

Not run with the new mid-rail: the offset bench's mismatch samples, a conversion at ±19 nA after a fall-back to binary search, the recovery bench, the wake-up records and the crossings.
