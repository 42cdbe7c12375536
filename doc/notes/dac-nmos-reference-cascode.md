# DAC NMOS reference cascode

## Failure

The first cut sank 20.57 nA against a 20.27 nA source at tt, an offset of -0.15 nA. Its NMOS mirror used wide half units in weak inversion, whose gate, and so the drain of the diode-connected reference cascode, sat at only 0.18 V. With the mirror drains at 0.09 V the reference cascode had 0.09 V across it and was not saturated, while the output cascode drain sat near vmid. The output mirror drains then sat 12 mV above the reference ones.

Long NMOS devices in this kit also have a low intrinsic gain in weak inversion (gm/gds of 30 to 55 at 20 nA for lengths from 1 um to 10 um), whereas the PMOS cascodes hold their sources within a millivolt. Every volt between the reference and output cascode drains therefore moves the NMOS output mirror drains by about 20 mV.

## Fix

The NMOS half units are 1 um by 80 um (eight 10 um segments in series), which puts them in moderate inversion and lifts the reference gate to about 0.25 V. The vcasn generator in necia_bias places a replica of the DAC cascode density (1.25 um by 4 um at 25 nA) over a triode stack of eight 1 um by 10 um devices, which sets the mirror drains to about 0.12 V. The output cascode is 1 um by 4 um to keep the switched drain small. The sink still reads 0.45 % above a fifth of ibp at tt, but the offset at vmid is within 0.035 nA at tt, ss_cold and ff_hot (`benches/blocks/dac_current.sp`).

The half units and the cascodes were resized later (`dac-nmos-output-conductance.md`).
