# DAC NMOS output conductance

## Failure

The first cut's sink read 0.45 % above a fifth of ibp at tt and drifted by 0.37 % over node = vdda/2 ± 0.25 V (0.50 % at ss_cold). The reference cascode drain is the mirror gate (ibp, about 0.3 V) while the output cascode drain follows node, so every volt of node moved the mirror drains by 1/A of the cascode gain. The 1 um by 80 um half units were not saturated at 0.12 V, and their current changed by about 0.06 % per mV of drain. The 1 um by 4 um cascode had a gain of about 30.

## Fix

The half units are 0.5 um by 100 um (ten 10 um segments), which lifts the mirror gate to about 0.3 V at tt and 0.23 V at ff_hot and leaves the reference cascode some headroom with the mirror drains at 0.14 V. The cascode is two 0.5 um by 10 um devices in series on vcasn, a 20 um device whose gain is about 140, and its narrow drain also loads nsw less. The vcasn generator places a replica of that cascode (MCN_1, MCN_2) at 20 nA over a triode stack of seven 0.25 um by 10 um devices.

The sink now drifts by 0.20 % to 0.21 % over the node range and reads within 0.25 % of a fifth of ibp at every corner. Note that the result at ff_hot depends strongly on the half-unit length. Twelve segments read 0.3 % low there, because of the starved reference cascode and the gate tunneling of the larger gate area, and eight segments read 0.7 % high.

Kit devices are limited to 10 um in length by the PCells (`nmos_maxL` in `sg13g2_tech_mod.json`) and the models are characterized to 10 um, so long devices stay as series segments. The half units were later redrawn as separate stacks of eight 0.4 um by 10 um segments, each with its own 0.25 um by 5 um cascode (`dac-reference-cascode-headroom.md`), because a layout of separate stacks cannot match a schematic whose halves share their segment nodes.
