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
       1.5 LSB of the input at the conversion's centre (row ``logic_bench``). The model bench's SNDR is not
       yet built.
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
       seven phases of the clock and counts unknown outputs (row ``logic_reset``). The flow's recovery and
       removal slack is not yet built.
   * - R6
     - The comparator had no defined state in power-down.
     - medium
     - ``pd`` holds the StrongARM in precharge and forces ``comp`` to 0.
     - The sleep bench starts in power-down with no earlier conversion and fails unless ``comp`` is at vss.
   * - R7
     - vmid is still up to 70 mV off when the clamp opens after a large residue.
     - medium
     - The DAC's switched drain capacitance is held to 1.5 fF, and the model carries vmid.
     - ``benches/blocks/dac_charge.sp`` measures the charge per transition with node 75 mV above and below dump:
       0.12 to 0.13 fC at tt and ff_hot, above the 0.1 fC budget, so it stays listed.
       ``benches/blocks/dac_ddpm.sp`` plays the DDPM sequences of codes 16, 64 and 112 (error at most 0.11 LSB).
       The trial sequence at ss_cold and the model's DNL are not yet built.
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
