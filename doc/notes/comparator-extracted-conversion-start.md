# Extracted comparator in the conversion deck

## Failure

With the extracted comparator in `signoff/necia.toml`, `signoff sim signoff/necia.toml conversion --corner ss_cold --at iin=1.5e-8` stopped at time zero with ngspice's "Too many analog/event-driven solution alternations" and "Too many iterations without convergence", and gave no code. A 3 us copy of the same deck stops in the same way at 0 and -15 nA. The extracted comparator converted at tt (0 nA, code 63) and at ff_hot (-15 nA, code 16), and the schematic comparator converts at ss_cold (+15 nA, code 111).

## Cause

The deck's operating point does not converge at ss_cold even on the schematic. Gmin and source stepping fail, and ngspice falls back to its transient operating point, twice on the schematic. At that point `rst_n` is high and the logic's `pd` output is still 0, so nothing holds the sr latch, and `comp` comes out at 1. With the extracted comparator the fallback was repeated 19 times, and with `.option maxopalter=100` 100 times, before the deck gave up, so the analog and event-driven solutions never agree. The same deck with the extracted comparator's wire capacitors removed starts after two fallbacks, as on the schematic, and so does the deck with only the capacitors on the sr latch's nets (comp, compb, set, reset and the stack nodes) removed. The capacitors act only in the transient fallback, where they decide how the unforced sr latch settles, and it settles differently from one fallback to the next.

## Attempts

Three changes were tried on a 3 us copy of the ss_cold deck, and each still stopped after the maximum number of fallbacks:

| attempt | result |
|---|---|
| `rst_n` low from time zero | `pd` from the logic is still 0 at the operating point, 19 fallbacks |
| `.option maxopalter=100` | 100 fallbacks |
| vss shields between the sr latch tracks and its columns reordered, which cut compb to pd from 7.3 fF to under 1 fF and comp to compb from 5.5 fF to under 1 fF | 19 fallbacks |

## Fix

The whole-circuit decks (conversion, first trial and sleep) now start unpowered: vdda, vddd, the sensor's return and its current, and `rst_n` rise from zero in 0.1 us. The operating point is then the circuit with every node at vss, which ngspice finds without gmin or source stepping, and the transient fallback is never used. `rst_n` falls at 0.2 us and asserts `pd` and `clamp` as before, and the conversion deck still checks that the reset left `comp` low and node and hold together. With all three drawn cells extracted, the ss_cold +15 nA deck converts to code 111 (analog error -0.16 LSB) and the tt deck to 111 (-0.29 LSB), and the comparator's layout key is in `signoff/necia.toml`.
