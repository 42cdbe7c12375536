# Comparator narrow-device pads

## Failure

The first `layout/necia_comparator.tcl` passed LVS but failed DRC with 641 errors: M1.b, M2.b and V1.b inside every device with a 0.13 um gate, M1.d and M2.d on the pads of every device narrower than 1 um, M3.d on the gate landings, and NW.b between neighbouring PMOS devices.

## Cause

Magic's sg13g2 generator places the poly contacts 0.22 um from the gate. On a 0.13 um gate the contact's Metal1 and via1 then come closer than 0.18 um and 0.22 um to the source and drain contacts, and on a 0.15 um to 0.5 um finger the generator's Metal1 and Metal2 pads are smaller than the minimum areas (0.09 and 0.144 um²). The stacked via2 and via3 at a gate landing left a Metal3 pad of 0.06 um². The n-wells of PMOS devices 2.6 um apart were 0.15 um apart.

## Fix

Devices narrower than 1 um are generated with `gate_to_polycont 0.45`, and the script widens their source, drain and gate pads away from the gate. Gate landings get a 0.6 um Metal3 pad, and each PMOS row is covered by one n-well. The same run then reports zero errors in the kit's KLayout deck.
