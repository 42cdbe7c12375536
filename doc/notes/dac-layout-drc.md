# DAC layout DRC

## Failure

The first matching layout of the DAC failed the kit's KLayout deck (`signoff run signoff/necia_dac.toml --only drc,lvs`) on these rules.

| rule | errors | where |
|---|---|---|
| Cnt.c, Activ enclosure of Cont 0.07 um | 133 | the substrate tap column and the left well tap column |
| Cnt.g2, pSD overlap of Cont 0.09 um | 130 | the substrate tap column |
| M1.e, 0.22 um space beside a line wider than 0.15 um over more than 1 um | 12 | the series joint between the two PMOS segments, under the bridged gate |
| LU.a, P+ Activ in n-well within 20 um of a well tie | 5 | the right end of the PMOS rows, and MPSN |

After the first fixes, NW.e (0.24 um n-well enclosure of the tie in MPSD's well) and Act.b (a 0.1 um notch where the left tap column met the bottom tap row) remained.

## Cause and fix

Magic places the cuts of a painted contact up to its edge, and a contact painted alone has no diffusion beyond it. Every tap is now drawn by one procedure that paints its diffusion 0.1 um beyond the contact. The PMOS joint was as tall as the segment's source pad and ran 1.18 um beside the gate bridge at 0.21 um, so it now stops 0.31 um short of the bridge. The main PMOS well had ties only on its left side and on its top and bottom rows, which left the cascodes 26 um from a tie, so a second tap column runs down the right side of the rows, with a gap where `psw` leaves the output rows. MPSD's well now extends 0.2 um further on the side of its tie, and the left tap column overlaps the bottom row. The layout then passes with no error, and it still matches.
