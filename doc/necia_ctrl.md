# necia_ctrl

The control logic runs the seven trials of each conversion, drives the DAC with the DDPM sequence of each trial code, strobes the comparator, searches for the code and sequences power-down and wake-up. It is synthesisable SystemVerilog in `rtl/necia_ctrl.sv`, clocked at 1 MHz. In the circuit simulations it is compiled by Verilator and co-simulated in ngspice through the d_cosim code model.

## Ports

| pin | direction | description |
|---|---|---|
| `clk` | input | 1 MHz clock |
| `rst_n` | input | reset, active low, asynchronous; clears the code |
| `sleep` | input | power-down request, asynchronous |
| `comp` | input | comparator decision, high when the node ended above hold |
| `pd` | output | power-down of bias, DAC, mid-rail and comparator |
| `clamp` | output | reset switches of node and hold closed |
| `dpm` | output | DDPM bit; high steers the sink onto the node, low the source |
| `strobe` | output | comparator strobe |
| `iref_en` | output | enable of the reference current generator, the complement of `pd` |
| `code[6:0]` | output | result of the last conversion |
| `valid` | output | high for one clock when `code` is updated |
| `ready` | output | high while trials run |

| parameter | default | description |
|---|---|---|
| `WAKE_CLOCKS` | 160 | clocks from the release of `pd` to the first trial |

## Trial sequence

A trial takes 136 clocks and a conversion seven trials, 952 clocks. Clocks are numbered from the rising edge that starts the trial.

| clocks | `strobe` | `clamp` | `dpm` | logic |
|---|---|---|---|---|
| 0, first half | high | open | bit of slot 127 of the previous trial | |
| 0.5 | falls | closes | 0 | `comp` is sampled |
| 1 | low | closed | 0 | decision applied; `code` and `valid` after the last trial |
| 8 to 135 | low | open | slot n = clock − 8 | integration |

Slot n carries bit 6 − tz(n) of the trial code, where tz(n) is the number of trailing zeros of n, and slot 0 carries 0. The sequence therefore holds exactly as many ones as the trial code, and nothing switches when the clamp opens. `comp` is read on the falling edge, half a clock after the strobe edge, so the latch has answered by then.

Each of `strobe`, `clamp` and `dpm` is a gate of one register clocked on the rising edge and one on the falling edge, and only one of the two changes at any edge. The outputs into the analog blocks are free of glitches for that reason.

## Search

The search narrows an interval on the input at the centre of the conversion, in sixteenths of an LSB. The centre is the middle of the fourth trial's integration window. Each trial tests the midpoint of the interval, moved by the input's slope times the trial's distance from the centre, and rounded to a DAC code between 1 and 127:

    shift      = slope × (trial − 3) + 8
    trial code = floor((floor((low + high) / 2) + shift) / 16), limited to 1 to 127
    threshold  = 16 × trial code + 8 − shift

The threshold is the centre value that the trial has tested. When it lies inside the interval, a decision above moves `low` up to it and a decision below moves `high` down to it. The code of the conversion is floor((low + high) / 32), the centre of the final interval, truncated as the transfer function truncates.

A conversion starts from one of two intervals:

| search | interval | slope | used |
|---|---|---|---|
| binary | 0 to 128 LSB | 0 | first conversion after reset or wake-up, and after the input left the window |
| predictive | predicted centre ± 8 LSB, kept within 0 to 128 | fitted | every other conversion |

With the full range and no slope the trial codes are those of a plain successive-approximation search. A constant input converges to the code of the binary search, which it keeps once the history holds that code alone and the fitted slope is zero.

The prediction is a fixed quadratic fit of the last six codes, each taken as the middle of its LSB. With h0 the newest code,

    centre = (96 h0 + 19 h1 − 25 h2 − 39 h3 − 19 h4 + 32 h5) / 64 + 1/2
    slope  = round((19 h0 − 6 h1 − 15 h2 − 10 h3 + 12 h4) / 128)   per trial

Both sets of coefficients are exact for a quadratic input. The slope set sums to 18/128 of the slope per conversion, against 1/7, a gain error of 1.6 %. The sums are formed one bit plane of the codes at a time, from the top, on the rising edges that end clocks 0 to 6 of the first trial. The first plane takes the new code before it is stored. The new interval is loaded on the edge that ends clock 7, ahead of slot 1 at clock 9.

A predictive conversion whose seven decisions all went the same way ended at the edge of its window. At an end of the range that edge is the code (0 or 127). Anywhere else the input has left the window, so the code is dropped without a `valid`, `code` keeps its last value, the history is discarded, and the next conversion is a binary search that fills the whole history with its own code. A step larger than the window therefore delays the next code by one conversion but gives no wrong code.

## Power-down and wake-up

`sleep` high or `rst_n` low clears the wake synchroniser at once, without a clock. `pd` and `clamp` rise, `iref_en`, `strobe`, `dpm`, `ready` and `valid` fall, and a conversion in progress is abandoned together with the search history. After both are released, `pd` falls on the second rising edge and `iref_en` rises with it. The clamp stays closed for `WAKE_CLOCKS` further clocks, after which `ready` rises and the first trial starts with a strobe. That strobe has no trial behind it and produces no `valid`, so the first code of a wake-up follows 953 clocks after `ready`.

`code` is held through sleep and is cleared only by `rst_n`, through a synchroniser of its own.

## Co-simulation

`rtl/necia_ctrl_cosim.sv` wraps the logic with one input vector and one output vector, because the library that ngspice's vlnggen script builds takes ports in the order that Verilator lists them. d_cosim maps instance pins to vector bits from the most significant bit down.

| vector | pins, in instance order |
|---|---|
| input | `clk`, `rst_n`, `sleep`, `comp` |
| output | `pd`, `clamp`, `dpm`, `strobe`, `iref_en`, `code[0]` to `code[6]`, `valid`, `ready` |

`make logic` builds `build/logic/necia_ctrl_cosim.so`. `spice/necia_ctrl.spice` is the subcircuit that `necia_core` instantiates:

    .subckt necia_ctrl clk rst_n sleep comp pd clamp dpm strobe iref_en
    + code0 code1 code2 code3 code4 code5 code6 valid ready

Inputs are read by bridges with thresholds at 45 % and 55 % of `{vdd}`, and outputs are driven between 0 and `{vdd}` with 2 ns edges. The outputs are ideal sources referred to ground, so `necia_core` buffers each of them with kit standard cells before it reaches an analog block. Verilator's registers start at 0 and act on edges only, so a deck pulses `rst_n` low after time zero.

## Verification

`make -s logic-bench` runs every test below and prints each one's `failures` and the reset test's `unknown_outputs`, the figures of the logic bench. The comparator model in the Icarus tests integrates the net charge on the node and answers 4 ns after the strobe.

| test | checks |
|---|---|
| `tests/logic/tb_search.sv` | every trial's DDPM content against a reference model of the search (`tests/logic/search_model.sv`), every code against the reference; binary first conversion, repeated conversions at 15.1 nA, fallback after large steps with no `valid` and an unchanged `code` for the lost conversion, right first codes after full-scale steps, convergence after small steps, a 30 Hz sine at 90 % of full scale held in the predictive search with every code within 1.5 LSB of the input at its centre, both ends of the range |
| `tests/logic/tb_ramp.sv` | a ramp from 2 LSB below to 2 LSB above the range in 520 conversions: every code appears, codes never fall, each code within 1 LSB of the input at its centre, 128 slots in every trial, `dpm` low while clamped |
| `tests/logic/tb_reset.sv` | no unknown output after reset; `pd` released on the second edge and `ready` after `WAKE_CLOCKS` for releases at several clock phases; sleep with the clock stopped; the code held through sleep and cleared by reset; a binary first conversion after wake-up |
| `tests/logic/cosim_pins.sp` | the co-simulated library in ngspice: release and strobe times, the DDPM content of a binary and a predictive trial, and a code read back from the pins |

The planted fault `tests/faults/decision_on_strobe_edge.patch` samples `comp` on the rising strobe edge, and both Icarus search tests then fail.
