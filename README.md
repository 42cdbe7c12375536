# NECIA

NECIA is a 7-bit current-input converter for a wearable electrochemical patch, built as a hard macro on IHP SG13G2
with sg13_lv devices. It digitises a bidirectional amperometric sensor current of ±20 nA directly, with no
transimpedance stage, at 1 MHz / 952 = 1.05 kS/s, from 1.0 to 1.32 V over 0 to 70 C, and sleeps between readings.

The sensor current flows straight into an integrating node. A successive-approximation loop sets a trial code, and
the code's dyadic digital pulse modulation (DDPM) sequence of 128 clocks steers a 20 nA source and a 20 nA sink
against the sensor current. At the end of each trial a StrongARM comparator decides whether the node ended above or
below a hold capacitor that was reset to the same mid-rail level. Seven trials of 136 clocks make a conversion.

```
 iref ──► bias ──ibn, ibp, vcasn, vcasp──► dac ──node───┐        ┌── hold
                                            │ dump       │        │
                                            ▼            ▼        ▼
               midrail ──────── vmid ──────►──── integrator ────┐
                                                 node   hold    │
 iin (sensor) ─────────────────────────────────────► node       │
                                                 comparator ◄───┘ (node against hold)
                                                      │ comp
 clk, rst_n, sleep ──► necia_ctrl (SystemVerilog) ◄───┘
                        ├─ pd, pd_b  → bias, dac, midrail, comparator
                        ├─ clamp     → integrator (reset and power-down clamp)
                        ├─ dpm       → dac
                        ├─ strobe    → comparator
                        ├─ iref_en   → the reference current generator
                        └─ code[6:0], valid, ready
```

## Results

Every figure below comes from one `signoff run signoff/necia.toml` on the schematic netlists (junction areas
and estimated wire loads, no layout yet), with the logic co-simulated where the bench holds it. Codes are for the
first conversion after wake-up, which is a binary search. An error of 0 or -1 LSB is what a perfect converter gives
at these currents, because they sit on code edges.

| row | limit | result | corners | source |
|---|---|---|---|---|
| code at -15, 0, +15 nA, typical | error within ±1 LSB | 16, 63, 111 (error 0, -1, -1 LSB) | tt | schematic |
| code at -15, 0, +15 nA, every corner | error within ±3 LSB, extracted | ss_cold 16, 63, 111; ff_hot 16, 64, 111 (worst -1 LSB) | tt, ss_cold, ff_hot | schematic; no layout yet |
| input-referred offset, mean ± 3 sigma of 100 samples | within ±0.9375 nA | not measured: 1 ss_cold and 11 ff_hot samples stop in ngspice; the others give -0.009 ± 0.641 nA (ss_cold) and -0.001 ± 0.420 nA (ff_hot) | ss_cold, ff_hot | schematic |
| wake-up from power-down release | at most 200 us | 81.2, 106.6, 51.0 us | tt, ss_cold, ff_hot | schematic |
| power-down analog supply current, reference included | at most 20 nA | 3.44 nA | ff_hot | schematic; no layout yet |
| analog power with the reference current | at most 2.5 uW | 1.09 to 1.12 uW | tt | schematic |
| SNDR, 30 Hz sine at 90 % of full scale | at least 38 dB | not built (model) | ss_cold | |
| model against transistors | within 1 LSB | not built | every corner | |
| logic bench, failed checks | 0 | 0 | | Icarus and a digital ngspice deck, around a behavioural node model |
| reset test, unknown outputs | 0 | 0 | | Icarus |
| stock flow: routing, setup and hold slack | 0, at least 0, at least 0 | not built | | |

`WAKE_CLOCKS` is 160, which covers the slowest measured wake-up (106.6 us at ss_cold) by 50 %. Rows that are not
met or not built stand in `signoff/pending` with their reasons. The charge per DAC transition (0.12 to 0.13 fC
at tt and ff_hot, from `benches/blocks/dac_charge.sp`) is above the plan's budget of 0.1 fC.

## Quick start

Each line does its own set-up on a fresh machine of this project's kind. The first runs one conversion at the
typical corner, on transistors with the logic co-simulated, and prints the code (`IIN` in amperes, default
+15 nA). The second builds everything and passes the tests, as CI does.

```
.ci/setup && make convert IIN=1.5e-8
.ci/setup && make check
```

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, xschem, Verilator (through
ngspice's `vlnggen`), Icarus Verilog, tclsh and the IHP SG13G2 PDK under `$PDK_ROOT`. It also needs `signoff`,
the sign-off tool, which runs the benches at every corner and judges each figure against the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which `make check` prints.

## Layout of the sources

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: `necia_bias`, `necia_dac`, `necia_integrator`, `necia_midrail`, `necia_comparator` |
| `spice/necia_core.spice` | top level, with kit standard cells buffering the logic signals into the analog blocks |
| `rtl/` | `necia_ctrl` in SystemVerilog and the wrapper that ngspice's `d_cosim` loads |
| `benches/` | ngspice decks run by `signoff` (conversion, offset, wakeup, sleep), block benches in `benches/blocks`, and the figure scripts in `benches/measure` |
| `tests/` | logic tests in Icarus, tests of the figure scripts, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, CPU time, and notes on design failures |
