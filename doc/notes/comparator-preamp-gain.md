# Comparator preamplifier gain

## Failure

With a tail of two stacked 1 um switches the evaluation took about 3 ns at tt, and the Pelgrom estimate of the input-referred offset came to 1.6 mV against the 1.5 mV budget.

## Cause

The regenerative NMOS pair (M5, M6) has a Pelgrom offset of 3.9 mV, and it reaches the input divided by the gain that the input pair builds up before M5 and M6 turn on. A 10 mV shift in series with the gate of M5 moved the threshold by 2.5 mV at tt and 1.5 mV at ss_cold, a gain of only 4 to 7. A strong tail lets the common mode fall in a few nanoseconds and drives the input pair out of weak inversion, so little differential signal is integrated.

## Fix

The tail current is set by one weak device (M3, 0.15 um by 1 um). The same shift test now gives a gain of 11.0 at tt, 12.4 at ss_cold and 8.9 at ff_hot, so M5 and M6 add at most 0.44 mV. The input pair could then shrink to 16 um² per device, which sets 1.38 mV of the total. The 1 mV decision at ss_cold settles in 29 ns.

The long device has a low threshold and leaks about 3 nA at ff_hot when off. It is therefore gated by `pd_b`, which is high in operation, and the strobe switch (M4) is a short device that is off between strobes. This lowered the idle current between strobes at ff_hot from 5.1 nA to 2.0 nA.
