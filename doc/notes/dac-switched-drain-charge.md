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

Two more layout changes were measured with the bench above (`signoff sim signoff/necia_dac.toml dac_charge`, extracted DAC, schematic bias). Neither was kept.

| change | corner | q_mean_above_fc | q_mean_below_fc | switched_cap_ff |
|---|---|---|---|---|
| `ibn` and `ibp` drain bars carried across the output rows on metal3, away from the switched drains | tt | -0.202 | +0.011 | 1.41 |
| the same | ss_cold | -0.151 | -0.071 | 0.54 |
| the same | ff_hot | -0.193 | +0.010 | 1.35 |
| switch gates driven through two vdda inverters with slow edges | ss_cold | -0.121 | +0.049 | 1.14 |
| the same | ff_hot | -0.140 | +0.027 | 1.11 |

The metal3 bars remove only 0.06 fF. The slow gate edges lower the mean at zero offset and the apparent switched drain, but the row still misses by 0.02 to 0.04 fC, tt was not run, and the two inverters on vdda add leakage in power-down and were not taken through DRC, LVS and the sleep row. The drawn DAC is therefore unchanged.

## Status

With the previous six layout steps and the two above, the rows `charge_node_above` (best -0.121 fC against ±0.1 fC) and `switched_drain` (best 1.11 fF against 1.3 fF at ff_hot, 1.41 fF at tt on the kept layout) stand unmet in `signoff/pending`. The mean at zero offset, about -0.1 fC with the buffer's fast edge, is the larger part, and a cause for it beyond the `dpm` coupling was not found. The model carries the charge that `benches/model/dac.sp` measures for each edge at each corner, and its SNDR and DNL include it (`doc/runs.rst`). The model deck reads about 0.1 fC less negative at zero offset than `dac_charge.sp` at tt, from their different returns of node and dump, which was not resolved.
