# Bias input

The reference current enters `iref`, passes through MC1 (1 um by 10 um, gate and drain on iref) and into the reference stack N1 (five 9 um by 10 um segments and a 14 um by 2 um top, gate and top drain on ngate). The output stacks N2 (ibn), N3 (to the PMOS diode) and N4 (vcasp generator) share ngate, and each output cascode (MC2, MC3, MC4) has its gate on iref, so it places its stack's drain at iref minus the same gate-source voltage as MC1, which is ngate.

## What sets the level of iref

iref = V_GS(N1 at 100 nA) + V_GS(MC1 at 100 nA), 0.14 V to 0.25 V plus 0.21 V to 0.34 V over the corners. Both are long low-threshold NMOS, so iref stays at least 0.41 V below vdda (`bias-iref-headroom.md`). The output cascodes have 0.2 V (tt) to 0.52 V (ff 1.32 V) more across them than MC1, and 0.16 V less at ss 1.0 V. With a cascode gain of 50 to 65, the output stack drains sit 3.4 mV and 8.3 mV above ngate at tt and ff_hot, and 3.1 mV below it at ss_cold. This is one of the error terms counted in `bias-gate-tunnelling.md`.

## Start-up

The input has no bias loop, so it needs no start-up device and no new port. MC1 and N1 are both diode-connected in the path of the input current. Once the generator conducts, the only operating point is the one that sinks its current. Nothing else feeds back onto ngate or iref: vbp follows N3, vcasn follows P3 and vcasp follows N4. In power-down, MSI and MSG park iref and ngate at vss. When pd falls, the generator charges ngate through MC1. `benches/blocks/bias_wakeup.sp` (real pd edges from the kit buffers, generator enabled with the release) gives ibn, ibp and the DAC up current within 1 % of their final values 27 to 30 us after release at every corner and crossing. In `benches/wakeup.sp` at ss_cold, tt and ff_hot they settle in 26.8 to 29.4 us, and the figure (51 to 106 us) is set by node and hold.

## Why not a wide-swing input

The plan suggested a wide-swing cascode with its gate from a replica branch. It puts iref on the stack gates and the stack drain one cascode saturation voltage below them. At 100 nA, the stacks in this kit need only 0.14 V to 0.30 V of gate voltage, so the drain would sit below 0.1 V at ff_hot. A sweep of the first cut's 5 um by 60 um stack at ff_hot showed a 2.9 % loss with its drain at 0.14 V, 57 mV below its diode level of 0.197 V. The diode-connected low-threshold cascode gives the headroom that F4 needs without a loop.
