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

The rows above were run with the first DAC and bias netlists, which held about 200 PSP transistors in series
stacks of 10 um segments. Those netlists now write the parallel segments of each stack once, with ``m`` on the kit
device, and the whole circuit holds about 190 PSP transistors instead of 300. With that netlist and a step held to
one clock, the tt deck at +15 nA takes 157 CPU-seconds, inside the plan's 3 CPU-minutes.

The time goes into evaluating the PSP transistors at each time point, most of them at the clock and DAC edges.
The simulated wake-up count takes about 15 % of the deck.

Whole sign-off run
------------------

One ``signoff run signoff/necia.toml`` on a machine with 8 cores took 9 minutes of wall time and 56 CPU-minutes.
The spec group (9 conversion decks, 200 offset samples, 3 wake-up runs, the sleep run and the logic bench) took
355 s of wall time, and the two planted faults 188 s, most of it the three conversion decks that the comparator
fault reruns. The offset samples take 5 to 7 CPU-seconds each. On 2 cores the same run should take about 30 minutes,
inside CI's 120.

Extracted core
--------------

With the DAC drawn and extracted (176 devices, 24 of them shorted dummies) and the other cells as schematics, the
tt deck at +15 nA took 258 CPU-seconds (``/usr/bin/time -v`` on ``signoff sim signoff/necia.toml conversion
--corner tt --at iin=1.5e-8``), inside the plan's 5 to 6.5 minutes. With the integrator and comparator extracted
as well, the conversion decks at the crossings took 4 to 6 CPU-minutes each. The conversion, first-trial and
offset benches run through ``benches/rerun.tcl``, which runs a deck again when ngspice stops on a time step, and a
rerun repeats the whole deck. None of the conversions recorded in ``doc/runs.rst`` needed one. The offset samples
take 5 to 8 CPU-seconds each, and in the last run of both corners 1 of 200 needed one rerun.

Whole CI
--------

With all five analog blocks extracted, the 40 nA bias, the two-unit DAC references and the mid-rail's two
dividers, ``.ci/run`` on a clean clone with an empty HOME, on 8 cores otherwise idle, took 82.8 minutes of wall
time and 448.6 CPU-minutes (446.7 user and 1.9 system, from the shell's ``times`` after the run), ending
``180 passed, 0 failed``. ``tests/check.tcl`` ran the tests first and then the six configurations side by side,
``signoff/necia.toml`` on 6 cores and each drawn cell's on one. The drawn cells' configurations ended within the
first few minutes, and ``signoff/necia.toml`` took the rest: its spec group 4,289 s, its faults 567 s. The whole
CI is therefore over the plan's 60 minutes and 200 CPU-minutes, although it stays inside CI's own 120 minutes on
this machine.

The run folders show where the time went. A conversion deck with its characterisation took 13.8 minutes of wall
time at tt and 14.8 minutes at ff_hot with six runs side by side, and the agreement bench at tt, three of them in
a row, 38.5 minutes against its ``minutes`` of 45. Earlier on this machine the same deck on the first bias and
mid-rail took about 12 minutes of wall time with two other runs beside it, against the 258 CPU-seconds recorded
below for an idle machine, which suggests that most of the rise is the machine's speed on the day rather than the new blocks. The
cause was not analysed further. The levers are the agreement bench, which repeats three conversion decks that the
conversion bench already runs at the same corner, and the order in which the configuration lists its benches, since
the agreement runs started only after the 200 offset samples.

The runs below were made before these changes.

``.ci/run`` on a clean clone with an empty HOME, on 8 cores, took 25.4 minutes of wall time and 121.8 CPU-minutes
(``/usr/bin/time -v``), ending ``169 passed, 0 failed``, with the model, agreement and flow benches and three
planted faults in ``signoff/necia.toml``. Its spec group took 1,316 s of wall time, most of it the three agreement
runs of about 14 CPU-minutes each, and the faults 130 s. On 2 cores the same run should take about 65 minutes,
inside CI's 120, and its CPU time is inside the plan's 200 CPU-minutes.

A second run of the same benches, after the agreement's conversions were moved onto the rerun bench's own runner,
took 28.8 minutes and 137.1 CPU-minutes with the same figures, the spec group 1,496 s of it while other work
shared the machine. An earlier run, before the model, agreement and flow benches, took 19.9 minutes and 74
CPU-minutes.

Flow bench
----------

One ``make -s flow-bench`` (``signoff sim signoff/necia.toml flow``) took 255 CPU-seconds of user time and 13 of
system time, and 2 minutes 50 seconds of wall time with the flow's ``NUM_CORES`` at 2 (``/usr/bin/time -v``).
Detailed routing takes about three quarters of the CPU time.

Model and agreement benches
---------------------------

One ``signoff sim signoff/necia.toml model --corner ss_cold`` took 131 CPU-seconds (``time``): the
characterisation, about 39 s of Icarus for the sine record of 1,056 conversions (about 1 M clocks) and about 75 s
for the ramp of 2,108 conversions. The model runs at three corners in CI, about 7 CPU-minutes.

One ``signoff sim signoff/necia.toml agreement --corner tt`` took 856 CPU-seconds: three extracted conversion
decks at −15, 0 and +15 nA, the characterisation and three short model runs. At three corners that is about
43 CPU-minutes, and the bench's ``minutes`` of 45 covers a slower corner.

``make model-records`` (three corners at once) took 28.2 CPU-minutes and 9.6 minutes of wall time.

Model characterisation
----------------------

``benches/model/characterise.tcl`` runs its four decks one after another at the corner of the bench that calls it.
The figures below are ``/usr/bin/time`` on the script alone, on the header and netlist that ``signoff sim`` wrote
for a command bench listing the five cells of ``signoff/necia.toml``, and on ``signoff sim`` of that bench.

.. list-table::
   :header-rows: 1

   * - corner
     - script
     - ``signoff sim`` of the bench
   * - tt
     - 12.1 CPU-s
     - 14.5 CPU-s
   * - ss_cold
     - 12.6 CPU-s
     - 15.0 CPU-s
   * - ff_hot
     - 11.5 CPU-s
     - 14.0 CPU-s

At tt the DAC deck takes 7.4 s of it, the node deck 3.2 s, the noise deck 1.2 s and the mid-rail deck 0.2 s.
