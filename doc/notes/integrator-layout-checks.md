# Integrator layout checks

## Failure

The first `layout/necia_integrator.tcl` failed both checks of `signoff run signoff/necia_integrator.toml --only drc,lvs`. KLayout reported M5.f and TM1.b along the top and bottom edges of every capacitor square, TV1.d at the two TopVia1 stacks and M2.b beside the gate pads of both PMOS switches. netgen found the left column of the left hold square (two units) on a net of its own instead of vss.

## Cause

Magic's cap_cmim array joins its units only along each column, and it brings the bottom plate out on Metal5 and the top plate out on TopMetal1 through narrow tabs. The plates themselves stop 0.3 um (Metal5) and 1.1 um (TopMetal1) short of the array's edge. Straps drawn from the edge therefore left notches below the spacing rules, and the vss strap on Metal5 also stopped 0.9 um short of the vss column on the left, so that one column was joined to the rest only through a tab that the strap missed. The TopVia1 boxes had no TopMetal1 of their own around them, and the via2 boxes on the 2 um PMOS stripes sat 0.1 um from the generator's gate pads.

## Fix

The vss strap now overlaps the Metal5 plates by 0.5 um and reaches the vss column. The top plates are taken out through the generator's tabs, lengthened so that every TopMetal1 strap keeps 1.64 um from the plates and from the node square's tabs. Each TopVia1 gets a 3 um TopMetal1 pad, and the switch wiring lands 0.6 um from the device centre. The same run then passes DRC and LVS with zero errors, and the full `signoff run signoff/necia_integrator.toml` ends SIGNOFF PASS.
