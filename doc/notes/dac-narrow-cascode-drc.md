# DAC narrow cascodes and metal1 DRC

## Failure

With every cascode narrowed to 0.15 um (PMOS 0.15 by 0.6 um, NMOS 0.15 by 3 um) the layout matched, but the kit's KLayout deck (`signoff run signoff/necia_dac.toml`) gave 8 errors of M1.d and 12 of M1.b.

| rule | errors | where |
|---|---|---|
| M1.d, metal1 area at least 0.09 um² | 8 | the lower gate contact of every PMOS cascode |
| M1.b, metal1 space 0.18 um | 12 | the dummy rows of both mirrors, between the bar that ties the cascode to its rail and the gate contacts |

## Cause

At 0.15 um width the kit's generator puts each gate contact 0.145 um above or below the drain and source pads, against 0.185 um at 0.25 um, and the lower contact of the 0.6 um PMOS gate has 0.0896 um² of metal1. The pads alone clear each other diagonally, but the dummy rows' bar runs straight across the gate at pad height.

## Fix

Every cascode is drawn with its upper gate contact only (`botc 0`), which moves the NMOS pads 0.2 um down in the generator, so the NMOS cascodes are placed 0.2 um higher. In the dummy rows one metal1 rectangle now covers the pads and the upper gate contact together. The layout then passes DRC with no error, and it matches.
