# Comparator wiring offset

## Failure

The first comparator layout that passed DRC and LVS gave no correct 1 mV decision in `benches/blocks/comparator_window.sp` at any corner (at tt a -1 mV input was decided as positive), and `benches/blocks/comparator_offset.sp` stopped at the end of its ±8 mV range (-8.0 mV at tt) on the extracted netlist, against 0.002 mV on the schematic. Two later versions showed two more faults on the extracted netlist. With every track spanning a width symmetric about the axis, the sr latch's too, `benches/blocks/comparator_decision.sp` counted 6 glitches at tt, where `comp` fell from 1.2 V to 1.0 V after a decision of 1. With shields between all mirrored tracks, `benches/blocks/comparator_common_mode.sp` took 459 ns to decide 1 mV at ss_cold with both inputs at vmid - 0.3 V, against 143 ns on the schematic and 450 ns allowed.

## Cause

Each net ran on one Metal4 track in each channel from its landings to a Metal3 column in the margin, so the wire followed the placement rather than the mirror axis. latn carried 28.5 fF against 19.5 fF on latp, and dn 22.2 fF against 18.7 fF on dp, through unequal track lengths, different neighbours and rails that reached only one margin. The glitch came from the sr latch tracks, which at that width coupled 10 fF from set and from reset onto `comp`, whose pull-up is a stack of three minimum PMOS devices. The slow decision came from dp and dn, which had grown to about 40 fF, mostly to the shields and the long margin columns, and which the weak tail discharges slowly at a low common mode.

## Fix

latp, latn, dp, dn and tail change channel on Metal5 columns just beside the axis, mirrored. Every track outside the sr latch spans a width symmetric about the axis, and each track of a mirrored pair also reaches the mirror image of its partner's landings. Tracks of latp and latn are separated from other nets by vss shields, dp and dn run side by side between shields, and the rails of all rows cross the whole width. The sr latch inverters on latp and latn are mirrored at the ends of their rows, and the sr latch tracks keep their natural lengths.

On the extracted netlist latp and latn now carry 36.8 and 37.7 fF, dp and dn 25.4 and 25.9 fF. The systematic offset is -0.02 mV at tt, the 1 mV decision takes at most 30.8 ns (ss_cold), there is no glitch, and the worst common-mode case takes 270 ns at ss_cold. The wire still makes the decision slower than on the schematic (15.7 ns against 6.7 ns at tt).
