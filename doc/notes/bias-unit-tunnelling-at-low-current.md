# Bias units at 20 nA

## Failure

The first 20 nA NMOS unit was the old one scaled for area, five 5 um by 10 um segments and an 8 um by 2 um top. Its gate sat at 0.107 V at ff_hot, so the stack had too little drain voltage to saturate, and each output moved 0.12 % per mV of drain. With one 0.5 um by 10 um cascode the output stacks sat 8.7 mV above ngate, and ibn read +0.78 % at 100 nA and +2.07 % at 50 nA.

Gate tunnelling then grew with area. A PMOS unit of three 4 um by 8 um segments (104 um²) drew about 0.09 % of its own current per unit at tt, and the four units on vbp took it all from P1's 20 nA, so ibp read -0.31 % at tt and -1.07 % at ff 1.0 V 70 C. Larger PMOS units for mismatch (three 8 um by 3 um segments and a 16 um by 1 um top) read -0.66 % there.

## Fix

The NMOS unit became five 3 um by 10 um segments with a 5 um by 2 um top, which holds ngate at 0.136 V at ff_hot and cuts the drain sensitivity to 0.05 % per mV. Each cascode became two 1 um by 10 um devices in series, which halves the drain offset and keeps iref 0.388 V below vdda at 200 nA at ss_cold. The PMOS unit became three 8 um by 2 um segments with an 8 um by 1 um top. Its wider and shorter segments sit at a lower gate voltage, where the tunnelling density is lower. ibp now reads -0.38 % at ff 1.0 V 70 C (`bias-forty-nanoamp-outputs.md`).
