# Bias narrow unit current

## Failure

N4 feeds the vcasp generator and was first drawn as a fifth of the NMOS unit, with 1.5 um segments under the same gate. It carried 9.6 nA to 13.7 nA instead of 20 nA. Long narrow NMOS devices in this kit carry much less current per micron than wide ones. vcasp then sat 17 mV above the first cut's level, and the DAC's PMOS mirror drains had 15 mV less across them.

## Fix

N4 is five 2.4 um by 10 um segments with a 3.7 um by 2 um top and a 0.2 um by 10 um cascode, and carries 13 nA to 18 nA. These sizes were chosen to hold vcasp within 5 mV of the first cut (0.738 V, 0.486 V and 0.924 V at tt, ss_cold and ff_hot). The DAC's mirror drains then sit where its designer placed them (PMOS 0.13 V to 0.16 V, NMOS 0.14 V). No output current depends on N4. Matched devices (N1 to N3, P1 and P2) are copies of one unit with the same widths, and never a fraction of one.
