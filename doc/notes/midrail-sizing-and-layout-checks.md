# Mid-rail sizing and first layout checks

## Offset at ss_cold

The always-on divider was first drawn as 24 segments of the first design's 0.5 um by 50.75 um. `midrail_level` on the schematic gave a Thevenin resistance of 1.31 Mohm at ss_cold, and vmid stood 26.6 mV below vdd/2 at −20 nA, over the 25 mV budget. rhigh at ss_cold is about 33 % above tt (wcs, and TC1 of −2300 ppm/K at 0 C), and each segment came out about 20 % above its 1,360 ohm per square, the heads included. The segments were shortened to 45 um, which gives 1.17 Mohm and −24.1 mV.

## Cut width

Cuts 2 um wide moved vmid by under 0.3 mV, but the two cut paths then leaked 2.3 nA at ff_hot, over the 1 nA allowed for each path. At 0.5 um the leakage fell to 0.84 nA for both paths, but the drop across the stacked PMOS moved vmid by 1.2 mV at ss_cold, which left 0.2 mV of the offset budget. At 0.8 um the paths leak 1.16 nA together and the drop is 0.8 mV.

## First layout run

The first run of `signoff run signoff/necia_midrail.toml` failed DRC, LVS and the level row.

- The segments stood at 1.68 um, which overlapped neighbouring guard rings by 0.06 um. Their contacts merged into bars, which broke the contact-bar rules thousands of times. At 1.62 um the rings lie exactly over each other, contacts included.
- The gate stubs on Metal2 ran 0.005 um from the drain risers and, at 0.3 um wide, overlapped them, so `pd`, `clamp` and `clamp_b` were shorted to divider tops. The drains now leave each device sideways before they rise, and the gate stubs are 0.2 um wide.
- The Metal5 strap for the bottom plates sat one array height too low and missed the capacitors, so LVS found four capacitors on separate nets.
- A Metal1 strip along the MOS guard rings was wider than the rings' bars and left notches. It now has the bars' exact height, and the sources reach it through Via1 between the rings.
- The unused lower gate pads and the heads without a wire were below the minimum Metal2 area, and are lengthened.

The second run ended in SIGNOFF PASS.
