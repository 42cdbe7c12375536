# Bias reference current loss

## Failure

With the mirror drains equalized, ibn still read 0.5 % to 0.8 % below 100 nA, depending on the corner. The current that reaches the N1 diode is less than the generator's 100 nA for three reasons:

- the generator's 1 GΩ output resistance takes V(iref)/1 GΩ, 0.69 nA at tt,
- gate tunneling of the long NMOS stacks draws about 0.15 nA from the reference gates at tt (0.4 nA at ff_hot), and the long PMOS stacks add a similar current into vbp,
- the first cut's power-down switches on iref, vbp, ibp and ibn (single 0.13 um devices) leaked 0.16 nA to 0.19 nA each at ff_hot.

## Fix

The power-down switches on the reference nets are three 0.15 um by 0.13 um NMOS in series (MSI, MSG and MKN) or a 0.15 um by 1 um PMOS (MSP and MKP), which cuts their leakage at ff_hot to about 45 pA and 30 pA. A long NMOS must not be used here, because of its low threshold voltage. A 0.15 um by 1 um switch on iref took about 3 nA at ff_hot.

The remaining loss is returned by width ratios. The segments of N2 and N3 are 5.035 um against 5 um in N1 (0.7 %), and those of P2 are 4.005 um against 4 um in P1 (0.125 %). The loss, and so the correction, depends on the generator's output resistance, which is 1 GΩ in every testbench. If the generator changes, the two widths must be set again.

| corner | I_up (nA) | I_down (nA) |
|---|---|---|
| tt | 20.007 | 20.007 |
| ss_cold | 20.000 | 20.007 |
| ff_hot | 19.956 | 19.962 |

Figures are from `benches/blocks/dac_current.sp` with node and dump at vdda/2.

The width trims were removed later. The currents now follow from unit ratios, with gate tunnelling counted (`bias-gate-tunnelling.md`).
