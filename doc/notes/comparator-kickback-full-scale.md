# Comparator kickback with a full-scale residue

The strobe turns the input pair on and draws charge from both inputs. Node and hold carry nearly the same capacitance, so the kickback moves them alike and the decision, which the latch has made by then, is not affected. With a large residue the pair is unbalanced while it turns on, and the two inputs are no longer kicked alike.

The conversion bench reads node and hold 20 ns before the strobes that end trial 1 and the last trial, and again 0.4 us after each, before the clamp closes. The figures below are `kick_node_first_mv`, `kick_hold_first_mv`, `kick_node_last_mv` and `kick_hold_last_mv` of `signoff sim signoff/necia.toml conversion`, with the DAC, the mid-rail, the integrator and the comparator extracted and the bias as its schematic.

| run | trial 1 residue | node, trial 1 | hold, trial 1 | node, last trial | hold, last trial |
|---|---|---|---|---|---|
| ss_cold, −19 nA | −227.0 mV | −3.03 mV | −3.17 mV | −3.27 mV | −3.13 mV |
| ss_cold, +10.1 nA, first mid-rail and 100 nA bias | +120.9 mV | −5.56 mV | −3.45 mV | −3.88 mV | −3.35 mV |

With the node far above hold the node is kicked 2.1 mV further than the hold, and with the node far below it the two move within 0.14 mV. The difference is charge taken after the decision, so it appears only in the residue that the clamp then shares with vmid. The next trial starts from node and hold clamped together, so the difference reaches no decision. The last trial's residue is within an LSB of zero, and node and hold are kicked within 0.5 mV of each other there.
