# Bias bench operating point

## Failure

An `op` of the bias, the DAC and the shared generator found no operating point at ss 1.32 V 0 C with reltol 1e-5 and abstol 1e-15. Gmin and source stepping both failed, and ngspice fell back to a transient operating point. That point showed negative gate tunnelling currents, so it was not a true operating point. With reltol 1e-4 and abstol 1e-14, a later netlist failed the same way at ss 1.0 V 0 C and read ibn 0.46 % high.

## Fix

The DC benches (`bias_outputs.sp`, `iref_input.sp`, `bias_mismatch.sp`) sweep vdda from 0.3 V up to vdd, so that each point starts from the last one, and read the last point. This converges at every corner and crossing, and agrees with a converged op within 0.0001 percentage points.
