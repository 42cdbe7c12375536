# DAC sink compliance at the low end of the node range

## Failure

With the node at vmid - 0.26 V the first cut's sink fell 0.26 % at ss_cold and 0.75 % at ff 1.0 V 70 C against its current at vmid, while the source moved by less than 0.05 %. Rerun here with `benches/blocks/dac_current.sp` on the first cut's schematic, the sink fell 0.21 % at tt, 0.26 % at ss_cold, 0.22 % at ff_hot and 0.75 % at ff 1.0 V 70 C.

## Cause

The bias's vcasn holds the mirror drains near 0.14 V to 0.18 V, so at 1.0 V and 70 C the output cascode keeps only about 0.1 V when the node is 0.24 V, which is near four thermal voltages at that temperature, and it leaves saturation.

## Fix

The short cascode of `dac-reference-cascode-headroom.md` has a higher threshold and lowers the mirror drains, which roughly halves the fall. The figures below are from the extracted DAC, each the current at the end of the range against the current at vmid.

| corner | sink at vmid - 0.26 V | sink at vmid + 0.26 V | source at vmid - 0.26 V | source at vmid + 0.26 V |
|---|---|---|---|---|
| tt | -0.059 % | +0.025 % | +0.005 % | -0.016 % |
| ss_cold | -0.123 % | +0.005 % | +0.002 % | -0.044 % |
| ff_hot | -0.045 % | +0.033 % | +0.007 % | -0.013 % |
| ff 1.0 V 70 C | -0.364 % | +0.030 % | +0.006 % | -0.046 % |

The 0.36 % at ff 1.0 V 70 C remains. It acts only on residues near the end of the node range in the first trial, where the decision is clear. A shorter cascode (3 um) gives 0.32 % there, and more would need the mirror drains set lower by vcasn in the bias.
