# Bias gate tunnelling

## Failure

Design review F1 and P3: the segments of N2 and N3 (5.035 um against 5 um) and of P2 (4.005 um against 4 um) had been widened to return the current lost in a generator that returned its 1 GΩ to vss. The shared generator returns it to vdda and adds (vdda - V(iref))/1 GΩ to its 100 nA instead. With those widths and the shared generator, ibn read 0.40 % to 0.89 % and ibp 0.03 % to 0.94 % above the current that enters iref.

With the trims removed and the new input in place (`bias-input-design.md`), the old stacks (six 5 um by 10 um NMOS segments, three 4 um by 10 um PMOS segments) read low at ff. At 100 nA the gate of a 5 um by 60 um NMOS stack sits at 0.20 V at ff_hot, where each stack draws 0.135 % of the reference current by gate tunnelling. The three stacks on ngate take 0.41 %, and the PMOS stacks on vbp take another 0.45 % from the current that reaches P1:

| condition | ibn error | ibp error | ngate tunnelling | vbp tunnelling |
|---|---|---|---|---|
| tt | -0.11 % | -0.28 % | 0.11 % | 0.20 % |
| ss 1.0 V 0 C | -0.06 % | -0.15 % | 0.03 % | 0.09 % |
| ff 1.32 V 70 C | -0.41 % | -0.83 % | 0.41 % | 0.45 % |
| ff 1.0 V 70 C | -0.48 % | -0.93 % | 0.41 % | 0.45 % |

The errors are against the current that enters iref. N1's own gate current counts too, because it leaves ngate before it reaches N1's drain.

## Fix

The tunnelling density falls steeply with gate voltage, so both units moved to a higher W/L at a similar or larger area. The NMOS unit is five 9 um by 10 um segments with a 14 um by 2 um top (W/L 0.18, 478 um²), and the PMOS unit is three 10 um by 4 um segments with a 20 um by 1 um top (W/L 0.83, 140 um²). N2 and N3 are copies of N1, and P2 is a copy of P1. The 20 nA and 15 nA side branches (P3, N4) are smaller copies that set bias levels only. A 7.5 um by 40 um NMOS unit at the old area was tried first. It read -0.06 % to +0.13 % on ibn, but it gave σ(ibn/ibp) of 0.95 % at ss_cold, so the unit was made 50 % larger.

The currents now follow from the unit ratios. Four effects are counted, and none is trimmed:
- gate tunnelling on ngate, 0.25 % at ff and 0.02 % at ss,
- gate tunnelling on vbp, 0.15 % to 0.17 % at ff,
- the cascode's output conductance (`bias-input-design.md`), which lifts the stack drains 8.3 mV at ff_hot and 4.3 mV at ff 1.0 V. In weaker inversion the stacks are more sensitive to their drain, about 0.05 % per mV at ff_hot,
- the longer drain of P2, which sits at ibp (0.23 V to 0.35 V) while P1's is vbp.

`benches/blocks/bias_outputs.sp` with the shared generator and the DAC as load gives:

| condition | I(iref) (nA) | ibn error | ibp error | generator gain error |
|---|---|---|---|---|
| tt 1.2 V 27 C | 100.720 | -0.055 % | -0.040 % | +0.72 % |
| ss 1.0 V 0 C, wcs or bcs | 100.415 | -0.047 % | -0.076 % | +0.41 % |
| ff 1.32 V 70 C, bcs or wcs | 100.966 | +0.078 % | +0.072 % | +0.97 % |
| ss 1.32 V 0 C | 100.734 | -0.011 % | +0.033 % | +0.73 % |
| ff 1.0 V 70 C | 100.646 | -0.122 % | -0.206 % | +0.65 % |

The generator's gain error, (vdda - V(iref))/1 GΩ against 100 nA, is the excess of I(iref) over 100 nA. It is reported here, not trimmed away.

The cost is mismatch, because the units now run at a gm/I of 17 to 21 /V against 12 to 19 /V before. `benches/blocks/bias_mismatch.sp` gives σ(ibn/ibp) of 0.79 % at tt and 0.86 % at ss_cold, up from 0.65 % and 0.70 % for the trimmed first cut (`benches/blocks/dac_mismatch.sp`, whose bias replicas still carry the old sizes).
