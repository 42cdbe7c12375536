Design review
=============

The plan was reviewed by reading it against the requirements before design work started, and again for the
power-down and search cases. Each finding below is a case that fails in the plan as first written. The last
column names the test or run that covers the fix, or the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The last decision of a conversion was read on the edge that strobes it, before the SR latch changes, so
       every bit took the previous trial's decision.
     - high
     - ``comp`` is captured on the falling edge at clock 0.5 of the next trial, and ``code`` and ``valid``
       follow on the rising edge of clock 1. The first ``valid`` after reset or wake-up is suppressed.
     - ``tests/logic/tb_ramp.sv`` (every code of a slow ramp, comparator answering 4 ns after the strobe) and
       the conversion bench at tt.
   * - R2
     - Kickback and clamp charge on a small hold capacitor against the 10.5 pF node read the node 10 to
       35 mV high.
     - high
     - The hold is 10 pF with a reset switch identical to the node's.
     - The offset bench loads inp as the node and inn as the hold and releases both with the real clamps
       (comparator offset about 0.07 mV without mismatch). The conversion bench at tt, 0 nA, gives code 63.
   * - R3
     - A binary search cannot follow a 30 Hz sine at 90 % of full scale (29.2 dB in an ideal model).
     - high
     - A predictive search after the first conversion, binary again when the input leaves the window.
     - ``tests/logic/tb_search.sv`` checks every trial of both searches and the fallback against a reference
       model, and holds a 30 Hz sine at 90 % of full scale in the predictive search with every code within
       1.5 LSB of the input at the conversion's centre (row ``logic_bench``). The model bench
       (``benches/model.tcl``) gives 41.37 dB at 29.75 Hz with the blocks characterised at ss_cold on the
       extracted core (row ``sndr``), and the search alone on ideal blocks gives 41.28 dB
       (``make model-records``, ``doc/runs.rst``).
   * - R4
     - The reference current and vdda gates in sleep gave about 105 nA at ff_hot.
     - high
     - The macro drives ``iref_en``, complements come from the vddd buffers, and the SR latch is stacked for
       leakage.
     - The sleep bench at ff_hot, with the reference fed from vdda.
   * - R5
     - Sleep entry needed the clock, and the release of ``rst_n`` was not synchronised.
     - medium
     - ``sleep`` and ``rst_n`` assert ``pd`` and ``clamp`` without a clock, and are released through
       two-flip-flop synchronisers.
     - ``tests/logic/tb_reset.sv`` stops the clock after ``sleep`` rises, releases ``rst_n`` and ``sleep`` at
       seven phases of the clock and counts unknown outputs (row ``logic_reset``). The flow bench times the
       release of ``rst_n`` and ``sleep`` at both Liberty corners with a 5 % derate: recovery slack 499.2 ns
       and removal slack 0.113 ns at their synchronisers (``doc/flow.rst``).
   * - R6
     - The comparator had no defined state in power-down.
     - medium
     - ``pd`` holds the StrongARM in precharge and forces ``comp`` to 0.
     - The sleep bench starts in power-down with no earlier conversion and fails unless ``comp`` is at vss.
   * - R7
     - vmid is still up to 70 mV off when the clamp opens after a large residue.
     - medium
     - The DAC's switched drain capacitance is held to 1.5 fF, and the model carries vmid.
     - The model carries vmid as a node with the divider's Thevenin resistance, its decoupling, the dump
       current and the charge shared at the clamp, and the charge per DAC transition as q0 + C_sw (V_dump − V_node)
       for each edge, all characterised in the same run. Its DNL from a ramp of 16 conversions a code is
       0.13 LSB at ss_cold (row ``dnl_stretch`` at every corner). ``make second-trial`` (outside CI) converts
       +10.1 nA at ss_cold, where trial 2 tests code 96 a third of an LSB below the input after the full-scale
       residue of trial 1, and the conversion bench prints trial 2's residue and vmid at release
       (``doc/runs.rst``, case G3). The switched drain itself is held by the rows of ``signoff/necia_dac.toml``
       (see P2 and G2).
   * - R8
     - CI time was not counted.
     - medium
     - CPU time is budgeted by run count.
     - The CPU time of a tt conversion deck and of a whole ``signoff run`` are recorded in ``doc/cpu_time.rst``.
   * - S1
     - With the predictive search, an input step outside the search window during the reset clocks still gives
       a valid code, up to 88 LSB wrong, and only the next conversion is binary.
     - high
     - ``valid`` is suppressed when the decisions end at a window edge inside the code range, and the
       conversion is repeated as a binary search.
     - ``tests/logic/tb_search.sv`` steps by full scale both ways and fails on a ``valid`` from the lost
       conversion, on a change of ``code`` after it, and unless the first code after the step is the binary one
       (row ``logic_bench``).
   * - S2
     - What ``code``, ``valid`` and ``ready`` do in sleep was open, so a reading taken just before sleep could
       be lost, or ``valid`` could stay high through the whole sleep.
     - medium
     - ``sleep`` clears ``valid`` and ``ready`` at once, without a clock, and ``code`` holds until the next
       ``valid``. Only ``rst_n`` clears ``code``.
     - ``tests/logic/tb_reset.sv`` takes sleep during the ``valid`` pulse with the clock stopped.
   * - F1
     - The DAC ran 1.24 % high in every sign-off bench, because the bias widths were trimmed for a generator
       that returned its 1 Gohm to ground.
     - medium
     - One description of the bench sources (``benches/sources.inc``) for every deck. The bias mirrors are exact
       copies of their reference and the DAC's half-units are separate stacks, so the currents follow device
       ratios. The generator's own share of the gain, (vdda − V(iref)) / 1 Gohm, is reported, not trimmed.
     - Rows ``dac_gain_up``, ``dac_gain_down`` and ``dac_balance`` (``benches/blocks/iref_input.sp``) at every
       corner, and ``make dc-inputs``: six inputs half an LSB inside codes between the test currents read the ideal
       code at tt, with the analog error from −0.34 to +0.43 LSB (``doc/runs.rst``).
   * - F2
     - The locked test currents sit on code edges, so the code cannot show margin.
     - medium
     - The conversion bench prints ``analog_error_lsb`` from the last trial's residue on the node capacitance
       characterised in the same run at its corner.
     - Known-answer tests in ``tests/measure/test_figures.tcl``, and the README's results table.
   * - F3
     - 12 of 200 offset samples stopped on a Newton limit cycle at a strobe fall.
     - high
     - The offset bench runs as a command bench (``benches/rerun.tcl offset``) that runs a stopped sample again
       with a slower strobe fall, which leaves its offset unchanged to four digits.
     - The row ``offset`` with all 200 samples, and ``tests/measure/test_rerun.tcl``.
   * - F4
     - ``iref`` sat 0.17 V below vdda at ss 1.0 V 0 C, too little for a PMOS-output generator.
     - medium
     - A long low-threshold diode cascode in place of the short cascodes, with no bias loop and so no start-up.
     - Rows ``iref_headroom``, ``iref_headroom_mirror``, ``iref_feed_up`` and ``iref_feed_down``
       (``benches/blocks/iref_input.sp``) at every corner, and the crossings (``make crossings``).
   * - F5
     - Wake-up was judged only at zero sensor current.
     - medium
     - The wake-up bench runs at −20, 0 and +20 nA, judges node and hold against the settled mid-rail at each
       current, and prints the mid-rail's distance from vdd/2.
     - The row ``wakeup`` at every corner.
   * - F6
     - The DAC sink fell 0.26 % at ss_cold and 0.75 % at ff 1.0 V 70 C with the node 0.26 V below vmid.
     - low
     - A short single-segment cascode in each half-unit halves the fall (0.12 % at ss_cold, 0.36 % at
       ff 1.0 V 70 C on the extracted DAC). It acts only on large residues.
     - ``benches/blocks/dac_current.sp`` and the crossing conversions of ``make crossings`` (``doc/runs.rst``).
   * - P1
     - The SNDR record took in the predictive search's lock-in after the binary first conversion, about
       35.5 dB against 38 dB.
     - high
     - The record is 1,024 consecutive conversions starting 32 after the first ``valid``, with ``code`` held as
       a host reads it and the lost conversions counted.
     - The model bench prints ``sndr_db`` and ``lost_conversions`` (0 at ss_cold), and
       ``tests/measure/test_record.tcl`` checks the SNDR figure against known tones.
   * - P2
     - Dummy switches cannot meet the charge budget, since the charge is switched drain capacitance.
     - medium
     - Switches beside the output cascodes in the middle of the row, drains shortened, no dummies.
     - Rows ``charge_node_above``, ``charge_node_below`` and ``switched_drain`` of ``signoff/necia_dac.toml``
       on the extracted DAC. Read by integrating the node current on a capacitor, with ``dpm`` driven by the kit
       buffer, the charge with the node 75 mV above dump is −0.205 fC and the switched drain 1.47 fF at tt, so
       two rows stand unmet in ``signoff/pending`` after the attempts recorded in
       ``doc/notes/dac-switched-drain-charge.md``. The model carries the measured charge of each edge.
   * - P3
     - Gate tunnelling in the long stacks took 0.4 % at ff_hot, beyond a 0.25 % budget.
     - medium
     - Each current within ±0.6 % of I(iref)/5 and up within 0.25 % of down. Wider units lower the tunnelling
       share to 0.16 to 0.25 %.
     - Rows ``dac_gain_up``, ``dac_gain_down``, ``dac_balance``, and ``up_current`` and ``down_current`` of
       ``signoff/necia_dac.toml``.
   * - P4
     - The CPU budget counted the schematic's devices, not the extracted core's.
     - medium
     - The first extracted tt conversion deck is timed, the whole CI is timed, and each circuit fault is aimed at
       a short row (``first_trial`` for the swapped comparator, ``decision_window`` for the layout fault).
     - ``doc/cpu_time.rst``.
   * - P5
     - The model's clamp, R_on C of about 0.1 us against a 1 us step, diverges when stepped explicitly.
     - medium
     - Each node advances by its exact solution for the constant currents of each half clock, and the clamp
       is an instant charge share of node, hold and vmid followed by the static drop and vmid's exponential.
     - ``tests/measure/test_model.tcl`` (ideal blocks give the ideal codes, a doubled source current and an
       offset on a doubled node capacitance move the code as the balance predicts) and the row
       ``agreement`` at every corner.
   * - Hold
     - Over the MIM corners the hold sits 5.3 % above and 4.6 % below the node with the fixed 5 pF sensor.
     - low
     - None. No hold size does better than about ±5 %, and the effect is about 0.03 nA of kickback.
     - Row ``hold_ratio`` of ``signoff/necia_integrator.toml`` at tt, with the ratio printed at every corner.
   * - G1
     - The agreement row compares codes at test currents that sit on code edges, so it cannot see a model
       error below about 1 LSB, while 0.04 LSB of analog error flips a code (ff_hot, 0 nA: 63 on the
       transistors, 64 in the model).
     - medium
     - The model writes V_node − V_hold at every strobe and ends each record with the last one. The agreement
       bench prints ``analog_diff_lsb``, the model's analog error less the transistors', each from its own last
       trial's residue on the node capacitance characterised in the same run.
     - Row ``agreement_analog`` (within ±0.25 LSB) at every corner: +0.030 LSB at tt, −0.129 at ss_cold and +0.090 at ff_hot in the CI run (extracted core).
       ``tests/measure/test_model.tcl`` holds the model's analog error on ideal blocks and on a doubled node
       capacitance with a comparator offset.
   * - G2
     - The DAC's block charge deck gave −0.19 fC per rise and fall at tt, while the model's characterisation
       gave +0.007 fC, so the charge rows and three layout attempts chased a bench artefact.
     - medium
     - The block deck's ``dpm`` pulse began its fall 5 ns after the time its windows assumed, which put 5 ns of
       sink current on every fall (``doc/notes/dac-charge-deck-fall-edge.md``). One deck,
       ``benches/model/dac.sp``, with the dump on the drawn divider, ``dpm`` through the core's buffer and the
       node at vmid ± 75 mV, now serves both the DAC's rows and the model. Narrower cascodes and drain bars kept
       clear of the switched drains bring the switched drain under 1.3 fF.
     - Rows ``charge_node_above``, ``charge_node_below`` and ``switched_drain`` of ``signoff/necia_dac.toml``
       at every corner: −0.098 fC, +0.095 fC and 1.29 fF at tt, the largest of the three corners, on the extracted DAC (``doc/notes/dac-switched-drain-charge.md``).
   * - G3
     - vmid is still about 50 mV off at release after a full-scale residue, which moves trial 2's level by
       about 0.13 LSB, and the single-shot mode, a binary search after every wake-up, was not characterised.
     - medium
     - The mid-rail switches a stiffer divider in while the clamp is closed (Thevenin 0.47 Mohm at ss_cold
       against 0.88 Mohm as first drawn). The conversion bench prints trial 1's and trial 2's residues,
       trial 2's error and vmid at release, and ``make second-trial`` takes the place of the recovery deck. The
       model bench reads a ramp with sleep between readings.
     - ``make second-trial`` at ss_cold, +10.1 nA: vmid +27.0 mV at release (+34.9 mV with the first mid-rail) and trial 2's error −0.163 LSB, decided right (``doc/runs.rst``). Row ``dnl_single_shot``
       (at most 0.5 LSB) at every corner: 0.131, 0.191 and 0.133 LSB at tt, ss_cold and ff_hot in the CI run.
   * - M1
     - A weak always-on divider carries the whole sensor current through the dump, so vmid would stand four
       times further off than as first drawn and eat the node's excursion after a fall-back to binary search.
     - medium
     - The always-on divider's Thevenin resistance is 1.17 Mohm at ss_cold, set for 25 mV at 20 nA, and the
       stiff divider carries the charge share and the wake-up.
     - Row ``vmid_offset`` (within ±25 mV) from conversions at −19 and +19 nA at every corner, whose first
       trials drive the node furthest: −22.3 and +20.6 mV at ss_cold, −17.1 and +15.4 mV at tt, −11.8 and +10.5 mV at ff_hot in the CI run (extracted core). Rows ``wakeup`` and ``offset``.
   * - M4
     - ``tests/check.tcl`` ran the configurations one after another, so the whole CI would take 45 to 50
       minutes on 8 cores.
     - medium
     - The configurations run side by side after the tests, the whole circuit's on 6 cores and each drawn
       cell's on one.
     - ``doc/cpu_time.rst``: the clean CI run took 82.8 minutes of wall time and 449 CPU-minutes, so the budget of 60 minutes and 200 CPU-minutes is not met.
