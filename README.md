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

RESULTS_TABLE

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
