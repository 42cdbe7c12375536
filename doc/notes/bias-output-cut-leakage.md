# Bias output cut leakage

## Failure

The output cascodes are long low-threshold devices now (`bias-iref-headroom.md`), so they no longer cut the outputs off when iref is parked at vss. The first cut for each NMOS output was one 1 um by 0.13 um NMOS on pd_b. In power-down at ff_hot, the ibn and vbp paths leaked 0.49 nA each and the vcasp path 0.25 nA. The wider PMOS unit also let P2 leak 0.21 nA from vdda into ibp, which the DAC parks at vss. The bias took 1.04 nA and the DAC 0.55 nA, against 0.34 nA and 0.17 nA for the first cut.

## Fix

Each NMOS output has two 0.3 um by 0.13 um NMOS in series on pd_b above its cascode. In power-down their shared node rises and drives the upper gate below its source. P2 has a 0.3 um by 0.13 um PMOS on pd between its top device and ibp. In operation it drops 0.14 V to 0.25 V, which brings P2's drain closer to P1's (vbp) and keeps P2 saturated. The NMOS pair drops 0.13 V to 0.2 V, which leaves each cascode at least 0.18 V. `benches/blocks/bias_supply.sp` at ff_hot now gives 0.32 nA for the bias and 0.13 nA for the DAC. Per path, ibn takes 71 pA, P2 81 pA, vcasp 63 pA and P3 57 pA. The generator's 1 GΩ adds 1.32 nA into the parked iref. The whole macro draws 3.39 nA in `benches/sleep.sp` at ff_hot. In operation the bias and DAC draw 358 nA to 365 nA, the reference not included.
