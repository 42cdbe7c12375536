# DAC switched drain charge

## Failure

On the first extracted DAC the charge per transition at tt was -0.119 fC with the node 75 mV above dump and +0.068 fC with it 75 mV below, a switched drain of 1.25 fF, against 0.1 fC (`benches/blocks/dac_charge.sp`, `q_mean_above_fc` and `q_mean_below_fc`). The capacitance extraction gave 0.68 fF of wiring on `nsw` and 1.06 fF on `psw`. The `dpm` wire ran down across the `psw` stub to MNSD (0.17 fF from `dpm` to `psw`), both switched drains were drawn 0.3 um wide, and the PMOS output cascodes were 0.5 um wide.

## Cause

Each time a half of the DAC is steered onto the node, its drain moves from the dump level to the node level, and the node supplies that drain's charge, so every transition moves the switched drain capacitance times (V_dump - V_node). The coupling from `dpm` to the switched drains also sets the mean at zero offset, because the charge it injects at an edge flows to whichever side is closed during that edge.

## Fix

The layout was changed in steps, each measured on the extracted DAC:

| change | corner | q_mean_above_fc | q_mean_below_fc | switched_cap_ff |
|---|---|---|---|---|
| first layout | tt | -0.119 | +0.068 | 1.25 |
| `dpm` leaves between the dump switches, `psw` and `nsw` at 0.16 um, switches 0.7 um closer to the PMOS rows | tt | -0.059 | +0.108 | 1.11 |
| `dpm` stubs to the gate pads narrowed | tt | -0.080 | +0.093 | 1.15 |
| PMOS cascode half units 0.25 um by 1 um | ff_hot | -0.079 | +0.101 | 1.20 |
| switches 0.35 um closer to the PMOS rows | ff_hot | -0.078 | +0.100 | 1.19 |
| `nsw` run 0.3 um further from MPSD's gate | ff_hot | -0.094 | +0.085 | 1.19 |

The figures of that table were read by `meas tran ... integ` over gear's steps, which at `reltol=1e-4` reads single edges 0.05 to 0.1 fC small, with dpm driven by a 1 ns edge through 1 kΩ.

## Measurement

`benches/blocks/dac_charge.sp` now integrates the node current on 1 pF by the simulator's own method, holds node and dump each on 10 nF through 100 Ω with the node exactly 75 mV above or below dump, and drives dpm through `sg13g2_buf_1` on vddd as the core does. Its figures at `reltol=1e-4` and `reltol=1e-6` agree within 0.004 fC at every corner. On the last layout above, with the DAC extracted and the bias as a schematic (`signoff sim signoff/necia_dac.toml dac_charge` at each corner), it reads:

| corner | q_rise_above_fc | q_fall_above_fc | q_rise_below_fc | q_fall_below_fc | q_mean_above_fc | q_mean_below_fc | switched_cap_ff |
|---|---|---|---|---|---|---|---|
| tt | +0.492 | -0.901 | +0.725 | -0.693 | -0.205 | +0.016 | 1.47 |
| ss_cold | +0.521 | -0.824 | +0.621 | -0.759 | -0.152 | -0.069 | 0.55 |
| ff_hot | +0.600 | -0.991 | +0.825 | -0.787 | -0.195 | +0.019 | 1.43 |

The rows `charge_node_above` and `switched_drain` fail at tt and ff_hot, and `charge_node_above` also at ss_cold. The drive of dpm matters. With the 1 ns edge through 1 kΩ in place of the buffer, the same bench reads -0.103 fC and +0.099 fC at tt with 1.34 fF, so the buffer's fast edge moves the mean at zero offset by about -0.1 fC.

## Attempts on the accurate figures

Three layout changes were measured with the bench above on the extracted DAC with the bias as a schematic. Each passed DRC and LVS, and the current rows held. The figures are the charge with the node above dump, below dump, and the switched drain, from `signoff sim signoff/necia_dac.toml dac_charge` at each corner (the third from `signoff run signoff/necia_dac.toml`).

| attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| layout kept | -0.205 fC, +0.016 fC, 1.47 fF | -0.152 fC, -0.069 fC, 0.55 fF | -0.195 fC, +0.019 fC, 1.43 fF |
| 1: `ibn` and `ibp` drain bars carried across the output rows on metal3 | -0.202, +0.011, 1.41 | -0.151, -0.071, 0.54 | -0.193, +0.010, 1.35 |
| 2: switch gates driven by two inverters on vdda with slow edges | -0.140, +0.036, 1.17 | -0.121, +0.049, 1.14 | -0.140, +0.027, 1.11 |
| 3: as 2, the second inverter's PMOS 6 um long | -0.095, +0.075, 1.13 | -0.060, +0.102, 1.08 | -0.107, +0.056, 1.09 |

The metal3 bars remove only 0.06 fF. The slow gate edges take the switched drain within 1.3 fF, and the PMOS length of the second inverter sets the mean at zero offset through the difference of its rise and fall delays, so the mean depends on the corner. With 6 um the charge misses at ff_hot above dump and at ss_cold below it, and with 7 um (netlist edited by hand, not drawn) ss_cold reads +0.135 fC. The inverters on vdda also add leakage in power-down, and their slower switch edges were not run through the sleep, DDPM or conversion benches, so none of the three was kept and the drawn DAC is unchanged. Moving the switches nearer the output cascodes and sharing drain diffusion were not tried.

## One deck

`benches/blocks/dac_charge.sp` started dpm's fall 5 ns after the time its windows assumed, which put −0.20 fC on every falling edge (`dac-charge-deck-fall-edge.md`). The mean of −0.1 fC at zero offset that the figures above show, and that the attempts chased, came from that and not from the buffer's edge. The rows are now judged on `benches/model/dac.sp`, with the dump on the drawn divider and each edge read at exactly 75 mV. On the DAC with two reference units, extracted, and a schematic bias stand-in that feeds it 40 nA (`signoff run signoff/necia_dac.toml`):

| corner | q_mean_above_fc | q_mean_below_fc | q_mean_level_fc | switched_cap_ff |
|---|---|---|---|---|
| tt | −0.107 | +0.118 | +0.005 | 1.50 |
| ss_cold | −0.071 | +0.016 | −0.028 | 0.58 |
| ff_hot | −0.098 | +0.117 | +0.010 | 1.43 |

The mean at zero offset is within 0.03 fC at every corner, so the rows now miss by the switched drain alone, 1.50 fF at tt against 1.3 fF. The tt netlist was split by hand to see where it lies: without the wire capacitances on `psw` and `nsw` the bench reads 0.81 fF, and without the junction areas of the devices on them 1.20 fF. The drawn wire therefore carries 0.69 fF, the six drain junctions 0.30 fF, and the gates and channels of the switches and cascodes the remaining 0.51 fF. The largest wire terms are `psw` to vdda (0.41 fF, the cascode stubs and the run over the n-well) and `nsw` to vss (0.28 fF). Each switched net already runs the shortest tree that joins two output rows 3.1 um apart to its two switches, so a layout trim alone cannot remove the 0.25 fF needed. The attempts that follow were measured on this deck.

### Attempts on the one deck

The figures below are the charge with the node 75 mV above dump, below dump, and the switched drain, each from `signoff run signoff/necia_dac.toml` on the extracted DAC, with the bias of 40 nA outputs as a schematic in place of the stand-in. On the layout above that bias reads −0.109 fC, +0.118 fC and 1.52 fF at tt. Each attempt passed DRC and LVS, and the current rows held.

| attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| layout above | −0.109 fC, +0.118 fC, 1.52 fF | −0.072, +0.017, 0.59 | −0.100, +0.117, 1.44 |
| 1: every cascode 0.15 um wide at the same aspect ratio, PMOS 0.15 by 0.6 um and NMOS 0.15 by 3 um | −0.098, +0.108, 1.38 | −0.067, +0.013, 0.54 | −0.089, +0.105, 1.30 |
| 2: as 1, the `ibn` and `ibp` drain bars stop short of the output rows, and their lower halves join the gate bars on metal3 below them | −0.098, +0.095, 1.29 | −0.070, +0.007, 0.51 | −0.090, +0.091, 1.20 |
| 3: as 2, the `psw` run between its two switches on metal2 | −0.087, +0.109, 1.30 | −0.060, +0.017, 0.51 | −0.081, +0.104, 1.24 |

Hand edits of the extracted tt netlist, run on the same deck but not drawn, showed where the levers were before either attempt. The cascodes' drains, not the switches, carried most of the gate and channel part: narrowing them takes 0.14 fF off at unchanged currents. One output cascode for both halves at twice the current density takes 0.18 fF off, but its source then sits lower and the mirror's drain moves, so the source current fell 0.5 % and the sink 0.9 %, and at equal density it gains nothing. Removing the couplings from `psw` to `ibn` and from `nsw` to `ibp` (0.227 fF together) took 0.138 fF off, about a fifth more than the same capacitance to a rail would, which fits the charge that a switched edge puts on a mirror gate returning through the mirror's current. Where the drain bars crossed the output stubs they coupled 0.096 fF into `psw` and 0.131 fF into `nsw`, and after attempt 2 they couple 0.022 fF and 0.053 fF. Attempt 3 lowered the run's capacitance to vdda by 0.02 fF and to dpm by 0.03 fF, but its metal2 and via pads added 0.06 fF to vcasp and 0.02 fF to vss, so the whole of `psw` rose from 0.75 fF to 0.78 fF of wire. The smaller coupling to dpm also moved the mean at zero offset by +0.013 fC at tt, and the rows below dump and the switched drain missed at tt again. It was not kept.

The narrow cascodes keep the mirrors' drain levels, because their aspect ratios are unchanged: with the node 0.26 V below vmid the sink moves by −0.15 % at ss_cold (`signoff sim signoff/necia_dac.toml dac_current --corner ss_cold`, `down_low_pct`). At ss_cold `benches/blocks/dac_ddpm.sp` gives 0.16, −0.07 and −0.19 LSB at codes 16, 64 and 112 (`signoff sim signoff/necia_dac.toml dac_ddpm --corner ss_cold`), with both currents 0.38 % above 20 nA from the bias. That deck was not run on the earlier layout with this bias, so no comparison is made. The drawn DAC is the layout of attempt 2, 4016 um².

## Status

The rows `charge_node_above`, `charge_node_below` and `switched_drain` are met at every corner on the one deck with the layout of attempt 2. The margins are small at tt, 0.002 fC above dump and 0.013 fF on the switched drain, so a change near `psw`, `nsw`, `ibn` or `ibp` needs this deck rerun. The model carries the charge that the same deck measures for each edge at each corner.
