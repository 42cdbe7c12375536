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

The rows of `signoff/necia.toml` and of the drawn cells' configurations below come from one `.ci/run` on a clean
clone (`signoff run` on each configuration, ending `180 passed, 0 failed`), and the other lines from the runs
named in `doc/runs.rst`. In that run `signoff/necia.toml` ended `SIGNOFF PASS` with its three planted faults
caught, and each drawn cell's configuration (bias, DAC, integrator, mid-rail, comparator) `SIGNOFF PASS`. All five
analog blocks were simulated as extracted from their layouts (capacitance only), with the logic co-simulated where
the bench holds it. Codes are for the first conversion after wake-up, which is a binary search. The analog error
is read from the last trial's residue on the node capacitance characterised in the same run, because the test
currents sit on code edges and the code alone cannot show the margin.

| row | limit | result | corners | source |
|---|---|---|---|---|
| code at -15, 0, +15 nA, typical | error within ±1 LSB | 16, 64, 111 (analog +0.34, +0.01, -0.33 LSB) | tt | extracted core |
| code at -15, 0, +15 nA, every corner | error within ±3 LSB | ss_cold 16, 64, 111; ff_hot 16, 63, 111 (analog error -0.47 to +0.39 LSB) | tt, ss_cold, ff_hot | extracted core |
| input-referred offset, mean ± 3 sigma of 100 samples | within ±0.9375 nA | -0.657 to +0.701 nA (ss_cold), -0.539 to +0.570 nA (ff_hot) | ss_cold, ff_hot | extracted core |
| wake-up, worst of -20, 0, +20 nA | at most 200 us | 58.8 us (ss_cold), 42.8 us (tt), 31.0 us (ff_hot) | every corner | extracted core |
| power-down analog supply current, reference included | at most 20 nA | 4.13 nA (ff_hot), 1.32 nA (tt), 1.01 nA (ss_cold) | every corner | extracted core |
| analog power with the reference current | at most 2.5 uW, plan 0.8 uW | 0.754 to 0.771 uW | tt | extracted core |
| vmid from vdd/2 between clamps at -19 and +19 nA | within ±25 mV (plan) | -22.3 and +20.6 mV (ss_cold) | every corner | extracted core |
| `iref` below vdda | at least 0.35 V | 0.449 V or more | every corner | extracted core |
| DAC currents against I(iref)/5, up against down | ±0.6 %, ±0.25 % | -0.23 to -0.04 %, at most 0.16 % | every corner | extracted core |
| charge per DAC transition at ±75 mV, switched drain | within ±0.1 fC, at most 1.3 fF | -0.098 and +0.095 fC, 1.29 fF at tt | every corner | extracted DAC, `signoff/necia_dac.toml` |
| SNDR, 29.75 Hz sine at 90 % of full scale | at least 38 dB (stretch 41 dB) | 41.09 dB, no conversion lost (40.77 dB at tt, 40.75 dB at ff_hot) | ss_cold | model on blocks characterised from the extracted core |
| maximum DNL, continuous | at most 0.5 LSB (stretch) | 0.129 to 0.176 LSB, each known to 0.06 LSB | every corner | model |
| maximum DNL, single shot (sleep between readings) | at most 0.5 LSB | 0.131 to 0.191 LSB | every corner | model |
| model against transistors at -15, 0, +15 nA | within 1 LSB | 0 at tt, 1 at ss_cold and ff_hot (0 nA, on its code edge) | every corner | model and extracted core |
| model analog error against the transistors' | within ±0.25 LSB | +0.030 (tt), -0.129 (ss_cold), +0.090 LSB (ff_hot) | every corner | model and extracted core |
| logic bench, failed checks | 0 | 0 | | Icarus around the model with ideal blocks, and a digital ngspice deck |
| reset test, unknown outputs | 0 | 0 | | Icarus |
| stock flow: routing violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, 18.664 ns, 0.116 ns | | slow and fast sg13g2_stdcell Liberty with a 5 % derate (`doc/flow.rst`) |

The datasheet, `doc/datasheet.rst` (`make datasheet`), gives the pins, timing, power by block, margins, the
continuous and single-shot modes and the comparator noise estimate beside these results. A single-shot reading,
from wake-up to `valid`, takes 1,114 us and 0.95 nJ at tt. `WAKE_CLOCKS` is 160, which covers the slowest measured
wake-up several times over. The clean CI run took 82.8 minutes of wall time and 449 CPU-minutes on 8 cores, over the plan's
60 minutes and 200 CPU-minutes, which `signoff/pending` lists as the project's own open item `ci_time`
(`doc/cpu_time.rst`). `doc/runs.rst`
records the runs kept out of CI (inputs between the test currents, the crossings, trial 2 after a full-scale
residue), `doc/design_review.rst` the review's cases and the runs that cover them, and `doc/cpu_time.rst` the CPU
time of the benches. The drawn cells and the datasheet's plots are in `doc/images/`.

## Quick start

Each line does its own set-up on a fresh machine of this project's kind. The first runs one conversion at the
typical corner, on transistors with the logic co-simulated, and prints the code (`IIN` in amperes, default
+15 nA). The second builds everything and passes the tests, as CI does.

```
.ci/setup && make convert IIN=1.5e-8
.ci/setup && make check
```

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, xschem, Verilator (through
ngspice's `vlnggen`), Icarus Verilog, tclsh, the IHP SG13G2 PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`) with yosys, OpenROAD and KLayout. It also needs `signoff`,
the sign-off tool, which runs the benches at every corner and judges each figure against the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which `make check` prints.

## Layout of the sources

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics: `necia_bias`, `necia_dac`, `necia_integrator`, `necia_midrail`, `necia_comparator` |
| `layout/` | Magic Tcl scripts of the five drawn cells (`necia_bias`, `necia_dac`, `necia_integrator`, `necia_midrail`, `necia_comparator`), and `snapshot.py`, which draws each built GDS into `doc/images` (`make snapshots`) |
| `spice/necia_core.spice` | top level, with kit standard cells buffering the logic signals into the analog blocks |
| `rtl/` | `necia_ctrl` in SystemVerilog and the wrapper that ngspice's `d_cosim` loads |
| `model/` | `necia_model`, the real-number model that runs `necia_ctrl` in Icarus, its record bench and the ideal block parameters |
| `flow/` | the stock OpenROAD flow of `necia_ctrl`: configuration, SDC, hook scripts, the figure script and the 1.0 V delay deck (`make -s flow-bench`, `doc/flow.rst`) |
| `benches/` | ngspice decks run by `signoff` (conversion, first trial, offset, wakeup, sleep), the model, agreement and conversion bench `model.tcl` with the block characterisation in `benches/model`, the decks in `benches/records` that write waveforms for the datasheet's plots, the shared bench sources, `rerun.tcl`, which runs a deck again when ngspice stops on a time step, block benches in `benches/blocks`, and the figure scripts in `benches/measure` |
| `tests/` | logic tests in Icarus, tests of the figure scripts and of the plot script (`make test-plots`), test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configurations (`necia.toml` and one for each drawn cell), the locked limits, the pending list, and in `offline/` the configuration of the runs kept out of CI (`make dc-inputs`, `make crossings`, `make second-trial`, `make records`, `make model-records`) |
| `doc/` | the datasheet, design review, CPU time, runs outside CI, the logic flow (`flow.rst`), notes on design failures, and `plots/datasheet_plots.py`, which draws the datasheet's plots into `doc/images` from the records (`make datasheet-plots`, or `make plots` from the records already built) |
