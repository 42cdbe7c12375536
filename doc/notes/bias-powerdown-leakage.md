# Bias power-down leakage

## Failure

In power-down the DAC parks ibn at vdda and the bias parks vbp and vcasp at vdda. The first cut relied on the parked gates alone, so the long NMOS output stacks of necia_bias (N2 to ibn, N3 to vbp, N4 to vcasp) held the full supply with their gates at vss. Long NMOS devices in this kit have a low threshold, and at ff_hot each full-size stack leaked about 1.2 nA (1.57 nA from the bias and 1.23 nA from the DAC, almost all of the latter through ibn).

## Fix

Each of these stacks now has a short-channel NMOS (0.3 um by 0.13 um, gate on pd_b) between its top device and its output. In operation the switch sits in saturation under the output and adds no error of its own beyond a small shift of the stack's drain voltage. In power-down it sits above an off stack whose drain rises, so its gate is driven below its source and its leakage is small. At ff_hot the power-down current is 0.51 nA for the bias and 0.27 nA for the DAC (`benches/blocks/bias_supply.sp`). The diode stack N1 needs no switch, because iref is shorted to vss.

The cuts later became the output cascodes of the stacks, with their gates on iref (`bias-mirror-drain-level.md`).

The output cuts became stacked pairs on pd_b when the cascodes were made long (`bias-output-cut-leakage.md`).
