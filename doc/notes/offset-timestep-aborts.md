# Offset samples that stop in ngspice

## Failure

Of the 100 mismatch samples of the offset bench, 1 at ss_cold and 11 or 12 at ff_hot stop with ngspice's "Timestep too small", so the offset row is not measured. The nominal runs and the other samples run, and give the converter's offset well inside the limit.

## Cause

Not yet proven. Every stop falls 1.5 ns into a strobe fall, 8.5 to 9 ns into a strobe rise during a slow decision, or just after the DAC control edge, each while the input of a kit `sg13g2_buf_1` crosses its switching point. At the failing point Newton's iterations never converge, and a dump of the matrix after the failure holds NaN in every row that touches a transistor, so every retry at a smaller step fails too. The node that ngspice names (`pd_in`, `xbpd.net1` or `pd`) is the first node of its list with a tight tolerance, not the source. The suspicion is a bias at which the PSP model returns NaN.

## Attempts

1. While the deck was written: driving pd without its 1 kOhm, 10 fF on pd and pd_b, a slower strobe fall, `itl4=40`, `abstol=1e-13`, a smaller search-level capacitor and `method=trap`. None cured it. `chgtol=1e-13` cured most stops but moved V_os by 1 mV, so it was rejected.
2. On copies of 11 failing ff_hot samples: KLU, `itl4` from 1 to 100, `gmin=1e-11`, `trtol=1`, a 1 pF search-level capacitor, `cshunt` of 1 aF to 0.1 fF, `rshunt=1e15`, 1 fF on groups of nodes, 1.01 kOhm strobe feed, and a step held to 0.1 us. Each sample stops at the same instant whatever the solver settings, and changes to the circuit only move the stops to other samples.

3. A traced Newton run on ff_hot sample 98 stopped at 123.7035 us, 3.5 ns into a strobe fall. Newton cycled for about 28 iterations by ±5 uV on the strobe buffer's inner node, then jumped to 3.2 V and 78 V, and the first non-finite value appeared near 4e10 V in the PMOS of the `clamp_b` inverter. Every retry restarts from that iterate, which is why no step size or solver option recovers. Moving every trial edge by 3, 6 or 9 ns did not help either: the stop moved with the edges, 2 to 4 ns into the same strobe fall, in 4 of 100 ff_hot samples.

## Fix

The bench is now a command bench (`benches/rerun.tcl offset`) that runs `benches/offset.sp` on the sample's own header and netlist, and runs a sample that stopped on a time step again with a slower strobe fall (7, 10 and then 13 ns instead of 5 ns). The strobe falls after the comparator has decided and 15 ns before the clamp closes, so its slope cannot move the offset. On ff_hot samples 1 and 2, which run at once, falls of 7 and 10 ns gave the same V_os and DAC currents as 5 ns to at least four digits, and samples 74, 93, 97 and 98, which stopped at every edge placement, ran with a 7 ns fall. The bench prints `reruns` for each sample. The cause inside the simulator is not removed, so the same stop can appear in other benches (`conversion-timestep-ff-hot.md`).
