# Integrator and comparator layout

Both cells are drawn by Magic Tcl scripts, `layout/necia_integrator.tcl` and `layout/necia_comparator.tcl`, which place the kit's devices through Magic's sg13g2 generators, wire them and write `build/layout/CELL.gds`. Each has its own configuration of kind analog (`signoff/necia_integrator.toml`, `signoff/necia_comparator.toml`) with DRC in the kit's KLayout deck, LVS in netgen and one row on the extracted cell.

## Integrator

![necia_integrator](../images/necia_integrator.png)

Node and hold are three equal squares in a row, hold, node, hold, each a 2 by 2 array of 28.8 um cap_cmim units, since Magic draws one cap_cmim at most 30 um a side. The schematic holds the same twelve units, so LVS and the simulated perimeter capacitance agree. The bottom plates are joined on Metal5 above the row and go to vss down the left side, and no signal runs under them. The two hold squares are joined on TopMetal1 above the row. The node square's top plate and the hold's come down on TopMetal1 to two Metal4 columns 8 um either side of the node's axis, which run to the `node` and `hold` ports at the bottom edge. The T-gate reset switches sit between these columns, the hold pair mirrored about the axis, with vmid on one Metal3 line through the four sources.

| port | layer | place |
|---|---|---|
| `node`, `hold` | Metal4 | bottom edge, 8 um left and right of the axis |
| `vmid`, `clamp`, `clamp_b` | Metal3 | bottom edge, at the axis |
| `vss` | Metal5 | left side |
| `vdda` | Metal2 | left side |

## Comparator

![necia_comparator](../images/necia_comparator.png)

The rows, from the bottom, are the strobe switch and weak tail, the input pair, the regenerative NMOS pair, the PMOS loads with precharge and power-down pull-ups, and the sr latch's NMOS and PMOS rows. The input pair is four 5 um by 0.8 um units a side in the order A B B A A B B A, with a dummy at each end, and the right half is the mirror image of the left. The regenerative pair, the loads and the sr latch's two inverters are mirrored about the same axis. The sr latch and `comp` sit at the top, away from the inputs. The schematic holds the same units and the two dummies, whose terminals are all on vss.

Between rows, each net has a Metal4 track, drains and sources rise to it on Metal3 and gates drop to it on Metal2. latp, latn, dp, dn and tail change channel on Metal5 columns beside the axis, and the other nets on Metal3 columns outside the rows. Every track outside the sr latch spans a width symmetric about the axis, and each track of a mirrored pair also reaches the mirror image of its partner's landings, with vss shields beside latp and latn. `inp` enters from the left and `inn` from the right on tracks of the same length.

## Results

Figures from `signoff sim` on the extracted cells (Magic's capacitance-only extraction), unless marked schematic. Mismatch figures are 30 samples with the tool's fixed seeds.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| node capacitance, on chip | `integrator_ratio` | 5.03 pF | 5.53 pF | 4.53 pF |
| node wiring and devices | `integrator_ratio` | 36.5 fF | 36.7 fF | 36.4 fF |
| hold / (node + 5 pF sensor) | `integrator_ratio` | 1.006 | 1.053 | 0.954 |
| reset switch R_on at 40 nA | `integrator_ratio` | 2.28 kΩ | 4.80 kΩ | 1.90 kΩ |
| 1 mV decision, both signs, strobe rise to `comp` at the logic | `comparator_window` | 15.7 ns | 30.8 ns | 12.8 ns |
| same, schematic | `comparator_window` | 6.7 ns | 12.4 ns | 5.8 ns |
| worst 1 mV decision, common mode vmid ± 0.3 V, both signs | `comparator_common_mode` | 32.7 ns | 270 ns | 20.2 ns |
| same, schematic | `comparator_common_mode` | 14.0 ns | 142.7 ns | 9.4 ns |
| wrong decisions over both benches | | 0 | 0 | 0 |
| offset sigma | `comparator_offset` | 1.19 mV | 1.17 mV | 1.24 mV |
| systematic offset | `comparator_offset` | -0.02 mV | | |
| kickback difference, inp against inn | `comparator_strobe` | -0.154 fC | -0.138 fC | -0.162 fC |
| `pd` during a decision: failures | `comparator_pd_midway` | 0 | 0 | 0 |
| `pd` to `comp` low, worst | `comparator_pd_midway` | 0.46 ns | 0.84 ns | 0.37 ns |
| `pd` to latp and latn precharged, worst | `comparator_pd_midway` | 1.15 ns | 0.59 ns | 1.10 ns |
| power-down supply current | `comparator_sleep` | 0.070 nA | 0.007 nA | 1.06 nA |

The logic gives the comparator 499 ns from the strobe's rise to the capture edge. The row `decision_window` holds the 1 mV decision to 450 ns at every corner, and the row `hold_ratio` holds the ratio within 5 % at tt (see `integrator-hold-ratio-corners.md`). `comparator_pd_midway` asserts `pd` 2, 5 and 10 ns into a 1 mV decision of either sign, with the strobe held and with it dropped, and checks that `comp` stays low, that latp and latn return to precharge while `pd` is high and that the next strobe decides correctly.

Whole-circuit runs through `signoff sim signoff/necia.toml`, with the bias, DAC and mid-rail on the schematic:

| bench | corner | extracted cells | result |
|---|---|---|---|
| conversion, 0 nA | tt | integrator, comparator | code 63 (-1 LSB, as on the schematic), 1.117 uW, 181 CPU-s |
| conversion, -15 nA | ff_hot | integrator, comparator | code 16 (0 LSB) |
| conversion, +15 nA | ss_cold | integrator, comparator | no code: the deck stops at time zero (`comparator-extracted-conversion-start.md`) |
| conversion, +15 nA | ss_cold | integrator | code 111 (-1 LSB) |
| sleep | ff_hot | integrator, comparator | 3.28 nA |
| wakeup | ss_cold | integrator, comparator | 106.4 us |

Because of the ss_cold stop, `signoff/necia.toml` carries the integrator's layout key only.
