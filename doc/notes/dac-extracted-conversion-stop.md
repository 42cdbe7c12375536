# Conversion deck stopped with the extracted DAC

## Failure

With the DAC's layout key in `signoff/necia.toml`, the conversion deck at tt and +15 nA (`signoff sim signoff/necia.toml conversion --corner tt --at iin=1.5e-8`) stopped at 571.509 us with ngspice's "Timestep too small" (step 1.25e-18 s, cause unrecorded), so it printed no code and no error. It had used 162 CPU-seconds by then. That instant is 9 ns after the rising clock edge that ends the third trial's DDPM window, where the strobe rises and, at this input, `dpm` falls from the trial code's MSB to 0. The circuit held 330 PSP transistors, 176 of them in the extracted DAC, 24 of which are the shorted dummies.

## What was checked

The DAC alone does not stop under the conversion deck's solver options. `benches/blocks/dac_ddpm.sp` on the extracted DAC at tt, with `method=gear reltol=1e-3 xtrtol=7` and without its own `abstol` and `chgtol`, ran all three codes through (error 0.61, 0.04 and -0.52 LSB at codes 16, 64 and 112, from the 1.2 % gain of the present bias) in 72 CPU-seconds. The stop looks like the one in `conversion-timestep-ff-hot.md`, which moves with any change of the netlist, but this was not shown. The conversion deck was not rerun.

## Fix

The conversion deck now runs as a command bench (`benches/rerun.tcl conversion`) that runs a deck stopped on a time step again with the bench clock's edges at 6, 7 and then 8 ns instead of 5 ns, which moves every logic edge together and cannot change the code. With the same extracted DAC and the new bias, the tt +15 nA deck then ran through at its first attempt, to code 111, in 258 CPU-seconds. The count of reruns is printed with every conversion.
