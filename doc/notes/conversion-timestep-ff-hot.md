# Conversion deck stopped at ff_hot

## Failure

In the first run of the conversion deck at every corner, ff_hot at 0 nA stopped at 436.007 us with ngspice's "Timestep too small", naming node `ibp`. That instant is 7 ns after the falling clock edge of the third trial, where the strobe falls, the clamp closes and `dpm` returns to 0 together.

## Cause

The same failure as in the offset bench's samples (`offset-timestep-aborts.md`): Newton's iterations stop converging at one buffer edge, and smaller steps do not recover. 20 fF of wire load on `ibn`, `ibp`, `vcasn` and `vcasp` failed at the same instant. `abstol=1e-14 chgtol=1e-16` ran through, but took 599 CPU-seconds instead of about 200.

## Fix

The deck holds its step to one clock (`tran 50n 1120u 0 1u`). All nine conversion runs then finish, and the ff_hot 0 nA run takes 199 CPU-seconds. This moves the time points rather than removing the cause, so a later netlist change can bring the stop back.
