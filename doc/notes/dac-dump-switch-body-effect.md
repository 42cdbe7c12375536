# DAC sink dump switch and body effect

## Failure

With the sink steered to dump (dpm = 0), the sink carried only 9.9 nA at ss_cold instead of 20 nA. The first cut used a 0.15 um by 0.5 um PMOS dump switch (MPSD) with its n-well on vdda. Its source sits at vmid, about 0.48 V at 1.0 V, so the gate at vss gives a source-gate voltage of only 0.48 V. The well 0.5 V above the source raised the threshold enough that the switch saturated below 20 nA and pulled the sink cascode out of saturation. Because the node side of the sink worked, the DC bench did not show the fault until the dump current was measured as well.

## Fix

MPSD now has its own n-well tied to dump, so it has no body effect, and it passes 20 nA at ss_cold with margin (down_dump_na in `benches/blocks/dac_current.sp`). The layout draws this switch in a separate n-well with its own tie to dump. The well's capacitance to the substrate loads dump, which is decoupled by 10 pF and is not switched, so it does not add to the charge per transition. The source-side dump switch (MNSD, NMOS with its body on vss) conducts at ss_cold as drawn, because the NMOS threshold at 0.5 um is lower.
