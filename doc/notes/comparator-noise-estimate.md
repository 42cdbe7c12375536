# Comparator noise estimate

The model draws the comparator's noise as a Gaussian of rms `noise_rms` at each decision. ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is an estimate from `.noise`, made by `benches/model/noise.sp` and integrated by `benches/model/characterise.tcl` at the corner of the run.

## Method

During a decision the StrongARM's input pair discharges its drains (`dp`, `dn`) for an integration time t_int, until the latch's NMOS pair conducts and regeneration starts. The decision therefore averages the input-referred noise over a window of t_int, whose noise bandwidth is 1/(2 t_int). The estimate is

noise_rms² = ∫ S_in(f) df from 1 kHz to 1/(2 t_int),

where S_in is the input-referred density of the loaded comparator in its integrating state. The lower limit is about the conversion rate, because slower noise acts as a drifting offset across a conversion rather than as noise of single decisions.

The deck holds the comparator with inp on the node (integrator node capacitor and bench sensor) through a 0 V source, which is the reference of the input-referred noise, and inn on the hold. The clamp is open, and node and hold are parked at the sensor's return through noiseless 1 MΩ resistors that only set the operating point, so above 15 kHz both inputs see their own capacitors as at a decision.

A transient of this circuit gives t_int, from the strobe crossing half the supply to the latch's common mode falling to 0.9 of the supply, and the level that `dp` and `dn` pass half way through that time. The `.noise` analysis then runs with the strobe high and `dp` and `dn` held at that level through noiseless 1 kΩ, so that the input pair carries the tail current in saturation as it does while it integrates. These two resistors connect to the comparator's inner nets and are 1e15 Ω in the transient. The deck names the sparse solver, since KLU gives wrong `.noise` results in this ngspice.

The held drains matter. At the plain operating point with the strobe high the latch conducts and pulls `dp` and `dn` to 3.5 mV above the tail at tt, the input pair sits in triode, and the same integration gives 1.6 mV at tt. The characterisation fails if the held drains carry less than 0.1 uA or differ by more than 1 mV.

## Results

From `signoff sim` of a configuration that runs `benches/model/characterise.tcl` as a command bench on the cells of `signoff/necia.toml` (DAC, integrator and comparator extracted, bias and divider as schematics).

| corner | t_int | bandwidth | density at the bandwidth | drain level, current | noise_rms |
|---|---|---|---|---|---|
| tt | 5.09 ns | 98.2 MHz | 12.0 nV/√Hz | 1.023 V, 5.98 uA | 119 uV |
| ss_cold | 9.96 ns | 50.2 MHz | 14.4 nV/√Hz | 0.838 V, 2.94 uA | 103 uV |
| ff_hot | 3.78 ns | 132 MHz | 12.4 nV/√Hz | 1.135 V, 7.77 uA | 143 uV |

The plan's budget is 0.5 mV rms. The density is flat from about 1 MHz, and noise below 1 MHz adds less than 2 % to the rms.

## Limits

The estimate covers the integration phase only. The latch's own noise during regeneration reaches the input divided by the gain that the input pair builds before regeneration, 9 to 12 by the shift test of `comparator-preamp-gain.md`, and is not included. Neither is the reset noise that the clamp leaves on node and hold at release, which is not the comparator's.

Poly resistors make noise in this ngspice. A one-segment deck of the divider's rhigh (0.5 um by 50.75 um, 164.7 kΩ at tt) gave 52.2 nV/√Hz, equal to √(4kTR). None of them matters here, since the comparator holds no resistor and the divider reaches the inputs only through the open clamp.
