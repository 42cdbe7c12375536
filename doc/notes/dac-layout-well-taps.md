# DAC layout well taps

## Failure

The first extraction of the drawn DAC did not match the schematic. netgen found two `pnpMPA` devices in the layout, with their base on vdda and their collector on vss, and two PMOS devices fewer than the schematic: the node switch MPSN and the dump switch MPSD were missing (`signoff extract signoff/necia_dac.toml necia_dac`).

## Cause

The well taps were painted as Magic's `ntapc`. The kit's Magic output rules write nBuLay (GDS 32/0) over every n-well that holds an `ntap`, so both the main PMOS well and MPSD's own well carried a buried layer. When the GDS is read back for extraction, a p+ diffusion in a small region of well and nBuLay is recognised as a vertical PNP. MPSD's well is small, and MPSN sat in a narrow arm of the main well, so both switches became PNPs.

## Fix

The taps are painted as `nsc` on `nsd`, an n+ contact in the well that writes no buried layer. The layout then matches, and the GDS holds no 32/0 shape.
