# Comparator SR latch loading

## Failure

The first cut drove a NAND SR latch straight from the StrongARM outputs `latp` and `latn`. At tt with both inputs at vmid + 0.2 V, the 1 mV decisions kept the latch's previous state in both directions, and `comp` pulsed to about half the supply during evaluation.

## Cause

At a common mode of 0.8 V the input pair discharges both outputs fast, and both fall well below the NAND threshold (to about 0.6 V and 0.2 V) before one recovers. Both NAND outputs then start to rise, but only the one that was low actually moves, and its gate-drain capacitance lifts the StrongARM output on its own side. The decision is therefore pulled towards the state the latch already holds.

## Fix

Each StrongARM output now drives one minimum inverter (M15 to M20), and the latch is a NOR pair behind them with `pd` in the `comp` gate. Both inverters see the same common-mode fall and switch alike, so `latp` and `latn` stay equally loaded and the latch's own switching no longer reaches them. The inverters have weak stacked pull-ups, which keeps their threshold low and clear of the common-mode dip.

The decision testbench starts the latch opposite to the expected decision. With the fix it reports no wrong decision and no glitch at the three corners, and the systematic offset is within the 4 uV resolution of the bisection.
