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

The last layout gives the figures below. Every corner is within 0.1 fC. At ss_cold the charge hardly changes with the offset (0.12 fF), and on the falling edge it changes with the opposite sign. The cause of that was not found.

| corner | q_mean_above_fc | q_mean_below_fc | switched_cap_ff |
|---|---|---|---|
| tt | -0.089 | +0.072 | 1.07 |
| ss_cold | -0.056 | -0.037 | 0.12 |
| ff_hot | -0.094 | +0.085 | 1.19 |

No dummy switches were added and no bench was run with them. A dummy on the node returns on the opposite edge exactly the channel charge it takes, so it can reduce the charge of each single edge (+0.31 to +0.61 fC on a rise and -0.34 to -0.61 fC on a fall here) but cannot move the mean per transition, which is the figure that the budget holds.
