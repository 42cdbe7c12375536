# Benches that start from ngspice's transient operating point

## Failure

The operating point of the wake-up bench fails in gmin and source stepping at every corner, and ngspice falls back to a transient operating point without saying so in a figure. The conversion deck converges by dynamic gmin stepping at tt, but its operating point is not the state the converter starts in either: the logic's outputs hold pd and clamp low, so the node integrates the sensor current to 1.32 V at tt. Either start can leave the StrongARM, the SR latch or node and hold in a state that a figure could carry.

## Cause

In power-down most branches are cut and their inner nodes are held only by leakage, so the Jacobian at DC is close to singular. The operating point is not needed for any figure, because every bench parks the circuit before it measures anything.

## Fix

The whole-circuit decks (conversion, first trial and sleep) start unpowered, with their supplies rising from zero in 0.1 us, so that their operating point is the circuit at vss and needs no fallback (`comparator-extracted-conversion-start.md`). Each whole-circuit and wake-up bench also shows that its start cannot reach a figure. The conversion and first-trial decks pulse `rst_n` low from 0.2 to 2.3 us, which asserts `pd` and `clamp` without a clock. Just before the release the conversion deck reads `pd`, `comp`, node and hold, and its figure script fails unless `pd` is high, `comp` is within 10 % of the supply from vss and node and hold are within 1 mV of each other. The wake-up bench holds `pd` for 20 us before its release and applies the same check at 19.9 us for each of its three sensor currents. The offset bench keeps `pd` low throughout, but its search level only moves after the first strobe, which overwrites the SR latch, and its leakage and capacitance windows start after the clamp has held node and hold at vmid for 1 us.
