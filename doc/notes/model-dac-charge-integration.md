# DAC charge per transition read exactly

## Failure

The model's DAC deck (`benches/model/dac.sp`) gives a mean charge per dpm transition beyond the ±0.1 fC of the rows `charge_node_above` and `charge_node_below` (`signoff/necia_dac.toml`) at tt and ff_hot, while `benches/blocks/dac_charge.sp`, whose figures those rows judge, passes them. The mean is (q_rise + q_fall) / 2 with the node 75 mV from the dump, in fC.

| deck | corner | node 75 mV above dump | node 75 mV below dump | mean switched capacitance |
|---|---|---|---|---|
| `dac_charge.sp`, `reltol=1e-4` as in CI | tt | −0.088 | +0.072 | 1.06 fF |
| `dac_charge.sp`, `reltol=1e-4` as in CI | ff_hot | −0.094 | +0.085 | 1.20 fF |
| `dac_charge.sp`, `reltol=1e-6` | tt | −0.114 | +0.095 | 1.39 fF |
| `dac_charge.sp`, `reltol=1e-6` | ff_hot | −0.094 | +0.105 | 1.32 fF |
| `benches/model/dac.sp` | tt | −0.107 | +0.114 | 1.48 fF |
| `benches/model/dac.sp` | ff_hot | −0.094 | +0.119 | 1.42 fF |
| `benches/model/dac.sp` | ss_cold | −0.072 | +0.013 | 0.56 fF |

Every line is from transistors with the DAC extracted and the bias as a schematic. The `dac_charge.sp` lines were run by hand on the sign-off tool's header and netlist of each corner, and the model deck through `signoff sim`.

## Cause

`dac_charge.sp` reads each edge's charge with `meas tran ... integ`, a trapezoid over the steps that gear took. At `reltol=1e-4` the trapezoid reads single edges 0.05 to 0.1 fC small at tt, unequally for rising and falling edges, so the mean moves by about 0.02 fC. At `reltol=1e-6` the same bench reads close to the model deck, which integrates the node current on a 1 pF capacitor by the simulator's own method and agrees within 0.005 fC between `reltol=1e-4` and `1e-6`.

Read that way, the switched drain is 1.4 to 1.5 fF at tt and ff_hot, over the 1.3 fF of the plan's budget, and the mean charge at 75 mV reaches 0.11 to 0.12 fC. The remaining difference between the two decks, up to 0.02 fC, comes from their drive: the model deck drives dpm through `sg13g2_buf_1` as `necia_core.spice` does and returns the dump to the drawn divider with the node at fixed levels, while `dac_charge.sp` drives dpm with a 1 ns edge through 1 kΩ and returns the dump through 0.8 MΩ.

## Fix

`benches/blocks/dac_charge.sp` now integrates the node current on a capacitor by the simulator's own method, with `dpm` driven by the kit buffer, and its figures agree within 0.004 fC between `reltol=1e-4` and `1e-6`. The rows `charge_node_above` and `switched_drain` then fail at tt and ff_hot; the layout attempts and the pending rows are in `dac-switched-drain-charge.md`. The model carries the measured q0 and csw for each edge at each corner, so its figures include this charge either way.
