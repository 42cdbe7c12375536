# Conversion gain error at +15 nA

## Failure

The first whole-circuit run at tt converted +15 nA to code 110 instead of 112 (error -2 LSB, limit ±1 LSB), while -15 nA gave 16 and 0 nA gave 63. ff_hot gave 110 as well.

## Cause

The trial residues of the +15 nA conversion were about 4.7 mV (1.2 LSB) below their ideal values from the third trial on, and they matched within 0.04 mV at `reltol=1e-4`, so the error was in the circuit and not in the simulation. The DAC sourced 20.18 nA and sank 20.24 nA from the 100 nA reference, about 1 % above a fifth of it, and with the DDPM sequence of code 112 the DAC alone sank a net 15.22 nA where 15.00 nA is ideal. That is 0.7 LSB at ±15 nA. The rest was the history of mid-rail charge sharing at the clamp (design review R7).

## Fix

The bias and DAC mirrors were trimmed at their cause (`bias-mirror-drain-level.md`, `bias-reference-current-loss.md`, `dac-nmos-output-conductance.md`). Both currents are within 0.04 % of 20.00 nA at tt, and `benches/blocks/dac_ddpm.sp` gives errors of at most 0.11 LSB at codes 16, 64 and 112 at every corner. The three test currents now convert to 16, 64 and 111 at tt.
