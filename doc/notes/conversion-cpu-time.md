# Conversion deck CPU time

## Failure

The first whole-circuit conversion at tt did not finish within the 10 minutes that the conversion bench allows, with `method=gear reltol=1e-4`. A 60 us stretch of the same deck took 33 CPU-seconds even at `reltol=1e-3`, against a plan of 3 CPU-minutes for the whole 1,120 us.

## Cause

ngspice lowers the truncation-error tolerance `trtol` from 7 to 1 as soon as a circuit holds XSPICE devices, and the co-simulated logic makes it do so here. Every iteration evaluates about 300 PSP transistors (1.3 ms), and the clock and DAC edges each start a run of short steps, so the stricter tolerance multiplied the timepoints.

## Fix

The configuration sets `xtrtol=7`, which restores the usual tolerance for the analog part, and `reltol=1e-3`. The same 60 us then took 14 CPU-seconds and a whole tt conversion about 400. The trial residues agree with `reltol=1e-4` within 0.04 mV (`doc/cpu_time.rst`). Writing the parallel segments of the DAC's mirror stacks once, with `m` on the kit device, brought the deck to 157 CPU-seconds.
