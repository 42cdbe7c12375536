# Bias mirror drain level

## Failure

The first cut delivered ibn at 100.95 nA and ibp at 100.75 nA from a 100 nA reference at tt, so both DAC currents read about 1 % high. Each NMOS stack of necia_bias was a self-cascode, with its wide top device on the same gate as the long segments. The top drain of the reference N1 sat at iref (0.25 V), while those of N2 and N3 sat at about 0.7 V under their power-down cuts. The long segments run in moderate inversion with only about 0.12 V across them, so they are not saturated, and the 0.46 V difference reached them as 11 mV through the top device (gain about 40). That moved the output current by 1.3 %.

## Fix

N1 is now a cascoded diode. A cascode (MN1_C1, MN1_C2) sits between the iref pin and the stack, with its gate on iref, and the stack gates move to the internal net ngate. The power-down cut of every output stack is the same pair of devices with its gate on iref, so it works as the output cascode and holds the top drains of N2 and N3 within 2.4 mV of ngate at tt, 4.6 mV at ss_cold and 8.2 mV at ff_hot. In power-down iref is shorted to vss, so the cuts block the stacks as before. Each cascode is two 0.5 um by 0.13 um devices in series, because a single 1 um by 0.3 um device leaked 0.9 nA at ff_hot in power-down.

Note that iref now sits one cascode above ngate (0.69 V at tt, 0.83 V at ss_cold, 0.53 V at ff_hot) and that the generator's 1 GΩ takes more current from the pin (see `bias-reference-current-loss.md`).

A separate cascode gate generator fed from vbp was tried first. It has a stable zero-current state, because vbp needs N3 to conduct and N3's cascode needs the generator, and ss_cold settled there. Any start-up device placed between vbp and vcasb conducted tens of nA at ff_hot, so the cascoded diode was kept.

The cascoded diode put iref 0.17 V from vdda at ss 1.0 V 0 C. It was replaced by one low-threshold cascode, and each output has its own cut (`bias-iref-headroom.md`, `bias-input-design.md`).
