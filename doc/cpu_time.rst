CPU time
========

Every ngspice run is single-threaded (``set num_threads=1``), so CPU time is run time on one core.

Conversion deck
---------------

One conversion deck simulates 1,120 us of the whole circuit on transistors (the 164 us wake-up count and one
conversion of 952 clocks) with the logic co-simulated. The figures below are from ``ngspice -b`` on the deck that
``signoff sim signoff/necia.toml conversion --corner tt`` writes, at +15 nA, with the schematic netlists.

.. list-table::
   :header-rows: 1

   * - options
     - CPU time
     - transient iterations
     - trial residues against ``reltol=1e-4``
   * - ``method=gear reltol=1e-4``, ngspice's own ``trtol`` of 1 with XSPICE
     - more than 600 s (stopped)
     -
     -
   * - ``method=gear reltol=1e-4 xtrtol=7``
     - 877 s
     -
     - reference
   * - ``method=gear reltol=1e-3 xtrtol=7`` (the configuration's setting)
     - 397 s
     - 236,000 at 1.4 ms each
     - within 0.04 mV in all seven trials

The plan allowed 3 CPU-minutes for this deck, and the deck takes about 6.6. The time goes into evaluating about
300 PSP transistors at each of some 67,000 time points, most of them at the clock and DAC edges. The DAC and bias
hold about 200 of those transistors, most in series stacks of 10 um segments for matching, so fewer and longer
segments would shorten the deck most. Skipping the simulated wake-up count would save another 15 %.

Whole sign-off run
------------------

WHOLE_RUN
