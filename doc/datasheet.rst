NECIA datasheet
===============

NECIA is a 7-bit converter of a bidirectional sensor current of ±20 nA, a hard macro on IHP SG13G2 with sg13_lv
devices. The sensor current flows straight into an integrating node, with no transimpedance stage. A
successive-approximation loop sets a trial code, and the code's dyadic digital pulse modulation (DDPM) sequence of
128 clocks steers a 20 nA source and a 20 nA sink against the sensor current. A StrongARM comparator then decides
whether the node ended above or below a hold capacitor that was reset to the same mid-rail level. Seven trials of
136 clocks make one conversion, 952 clocks or 1.05 kS/s at 1 MHz. Between readings the macro sleeps with its
analog supply current below 5 nA.

Conversion
----------

One LSB is 40 nA / 128 = 0.3125 nA. A DDPM '1' steers the sink onto the node and a '0' the source, so trial code D
feeds back an average of 20 nA × (64 − D) / 64. The output code is

    code = floor(64 + iin / 0.3125 nA), limited to 0 and 127

so −20 nA gives 0, 0 nA gives 64 and +15 nA gives 112. There is no trim, and every error below is untrimmed.

The first conversion after reset or wake-up is a binary search. Every later conversion predicts the input at its
centre and its slope from a quadratic fit of the last six codes and searches an interval of ±8 LSB about that
prediction, which lets the converter follow a 30 Hz sine at 90 % of full scale. A conversion whose input left the
interval gives no ``valid``, and the next one is a binary search again (``doc/necia_ctrl.md``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - pin
     - direction
     - level
     - description
   * - ``vdda``
     - supply
     - 1.0 to 1.32 V
     - analog supply of bias, DAC, mid-rail divider and comparator
   * - ``vddd``
     - supply
     - equal to ``vdda``
     - logic and the buffers into the analog blocks
   * - ``vss``
     - ground
     -
     - one ground for both supplies
   * - ``iin``
     - analog input
     - ±20 nA; the pin moves up to ±0.25 V about vdd/2 during a trial
     - sensor current, positive into the macro; the sensor is 5 pF in parallel with 1 Gohm returned to vdd/2
   * - ``iref``
     - analog input
     - 100 nA into the macro; the pin sits at least 0.41 V below ``vdda``
     - reference current from a generator outside the macro, fed from ``vdda``
   * - ``iref_en``
     - output
     - ``vddd`` logic
     - high while the reference is needed; the generator follows it
   * - ``clk``
     - input
     - ``vddd`` logic, 1 MHz
     - conversion clock; it must run from the release of ``sleep`` to the end of the wake-up count
   * - ``rst_n``
     - input
     - ``vddd`` logic, active low
     - asynchronous reset; clears ``code``
   * - ``sleep``
     - input
     - ``vddd`` logic, active high
     - asynchronous power-down request
   * - ``code[6:0]``
     - output
     - ``vddd`` logic
     - result of the last conversion, held through sleep
   * - ``valid``
     - output
     - ``vddd`` logic
     - high for one clock when ``code`` is updated
   * - ``ready``
     - output
     - ``vddd`` logic
     - high while trials run

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply ``vdda`` = ``vddd``
     - 1.0 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - clock
     - 1 MHz
   * - reference current
     - 100 nA, from a source fed from ``vdda``
   * - sensor
     - ±20 nA, 5 pF in parallel with 1 Gohm

The three corners are tt (1.2 V, 27 C), ss_cold (1.0 V, 0 C, passives wcs) and ff_hot (1.32 V, 70 C, passives
bcs). Each block's shortest bench was also run at ss 1.32 V 0 C, ff 1.0 V 70 C and with the passive corners
crossed (``doc/runs.rst``).

Timing
------

A trial takes 136 clocks, numbered from the rising edge on which the comparator is strobed.

.. list-table::
   :header-rows: 1

   * - clocks
     - node
     - DAC
     - comparator and logic
   * - 0, first half
     - free
     - last bit of the previous trial
     - strobe high, the latch decides the previous trial
   * - 0.5
     - clamp closes
     - source on the node
     - strobe low, ``comp`` captured
   * - 0.5 to 8
     - clamped to vmid with the hold
     - source on the node
     - precharge
   * - 8 to 136
     - integrating
     - DDPM slot n = clock − 8
     - precharge

The result of a conversion appears on ``code`` with ``valid`` high for one clock on the rising edge of clock 1 of
the next conversion. ``code`` holds until the next ``valid``, so a host reading it between pulses reads the last
result.

``sleep`` high or ``rst_n`` low powers the analog blocks down at once, without a clock, and abandons a conversion.
On release, power-down ends on the second rising edge of ``clk`` and ``iref_en`` rises with it. The clamp then
stays closed for ``WAKE_CLOCKS`` (160) clocks, after which ``ready`` rises and the first trial starts. The first
``valid`` follows 953 clocks after ``ready``. The analog wake-up takes at most 58.8 us at the three corners (CI) and
61.6 us at ss 1.32 V 0 C (``make crossings``, ``doc/runs.rst``), so the count covers it by 160 %.

Results
-------

Every figure names its source. "Extracted core" means all five analog blocks (bias, DAC, integrator, mid-rail
divider and comparator) extracted from their layouts (capacitance only), with the kit's standard cells that buffer
the logic simulated from their SPICE netlists and the logic co-simulated where the bench holds it. "Model" means
the real-number model ``model/necia_model.sv`` running the unchanged ``necia_ctrl``, on block parameters
characterised from the extracted core at the same corner in the same run. The rows come from one ``.ci/run`` on a
clean clone (``signoff run`` on each configuration, ending ``180 passed, 0 failed``), and the other lines from the
runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 14 20

   * - figure
     - limit
     - result
     - corners
     - source and run
   * - code at −15, 0, +15 nA
     - ±1 LSB
     - 16, 64, 111 (analog error +0.34, +0.01, −0.33 LSB)
     - tt
     - extracted core, CI
   * - code at −15, 0, +15 nA
     - ±3 LSB
     - ss_cold 16, 64, 111; ff_hot 16, 63, 111 (analog error −0.47 to +0.39 LSB)
     - every corner
     - extracted core, CI
   * - input-referred offset, mean ± 3 sigma of 100 samples
     - ±0.9375 nA
     - −0.657 to +0.701 nA (ss_cold), −0.539 to +0.570 nA (ff_hot)
     - ss_cold, ff_hot
     - extracted core, CI
   * - wake-up, worst of −20, 0, +20 nA
     - 200 us
     - 42.8 us (tt), 58.8 us (ss_cold), 31.0 us (ff_hot)
     - every corner
     - extracted core, CI
   * - power-down analog supply current, reference included
     - 20 nA
     - 4.13 nA (ff_hot), 1.32 nA (tt), 1.01 nA (ss_cold)
     - every corner
     - extracted core, CI
   * - analog power with the reference current
     - 2.5 uW (plan 0.8 uW)
     - 0.754 to 0.771 uW
     - tt
     - extracted core, CI
   * - vmid from vdd/2 between clamps at −19 and +19 nA
     - ±25 mV (plan)
     - −22.3 and +20.6 mV (ss_cold), −17.1 and +15.4 mV (tt)
     - every corner
     - extracted core, CI
   * - SNDR, 29.75 Hz sine at 90 % of full scale
     - 38 dB (stretch 41 dB)
     - 41.09 dB, no conversion lost (40.77 dB at tt, 40.75 dB at ff_hot)
     - ss_cold
     - model, CI
   * - maximum DNL, continuous and single shot
     - 0.5 LSB
     - 0.129 to 0.176 LSB; single shot 0.131 to 0.191 LSB
     - every corner
     - model, CI
   * - model against transistors at −15, 0, +15 nA, code and analog error
     - 1 LSB; ±0.25 LSB
     - 0 at tt, 1 at ss_cold and ff_hot (0 nA on its edge); analog error −0.129 to +0.090 LSB
     - every corner
     - model and extracted core, CI
   * - ``iref`` below ``vdda``
     - 0.35 V
     - 0.449 V or more
     - every corner
     - extracted bias, CI
   * - DAC currents against I(iref)/5, up against down
     - ±0.6 %, ±0.25 %
     - −0.23 to −0.04 %, at most 0.16 %
     - every corner
     - extracted bias and DAC, CI
   * - charge per DAC transition at ±75 mV, switched drain
     - ±0.1 fC, 1.3 fF
     - −0.098 and +0.095 fC, 1.29 fF (tt); −0.090 and +0.091 fC, 1.20 fF (ff_hot)
     - every corner
     - extracted DAC, CI (``signoff/necia_dac.toml``)
   * - logic bench, failed checks; reset test, unknown outputs
     - 0, 0
     - 0, 0
     -
     - Icarus around the model, and a digital ngspice deck
   * - routing violations; setup and hold slack over the slow and fast Liberty, 5 % derate
     - 0; 0 ns; 0 ns
     - 0; 18.664 ns; 0.116 ns
     -
     - stock OpenROAD flow, CI

Margins
-------

.. list-table::
   :header-rows: 1

   * - limit
     - worst result
     - margin
   * - code error ±1 LSB at tt
     - analog error +0.34 LSB
     - 0.66 LSB
   * - code error ±3 LSB at every corner
     - analog error −0.47 LSB
     - 2.53 LSB
   * - offset ±0.9375 nA
     - +0.701 nA (ss_cold)
     - 0.24 nA
   * - wake-up 200 us
     - 58.8 us
     - 141 us
   * - sleep current 20 nA
     - 4.13 nA
     - 15.9 nA
   * - power 2.5 uW (plan 0.8 uW)
     - 0.771 uW
     - 1.73 uW (0.029 uW)
   * - SNDR 38 dB
     - 41.09 dB
     - 3.1 dB
   * - model against transistors 1 LSB
     - 1 LSB at ss_cold and ff_hot, 0 nA
     - none, the analog error differing by 0.129 LSB at most
   * - vmid offset 25 mV (plan)
     - −22.3 mV at ss_cold
     - 2.7 mV
   * - charge per DAC transition ±0.1 fC (plan)
     - −0.098 fC at tt
     - 0.002 fC
   * - setup and hold slack 0 ns
     - 18.664 ns, 0.116 ns
     - as given

Power
-----

At tt the analog supply draws 0.754 to 0.771 uW during conversion, the reference current included (conversion
bench, CI). The bias current comes from the bias supply bench on the extracted bias loaded by the drawn DAC
(``signoff sim signoff/offline/necia_offline.toml bias_supply --corner tt``), the mid-rail's from its level bench
on the extracted divider (``signoff sim signoff/necia_midrail.toml midrail_level``), averaged with the stiff
divider in for 7.5 of the 136 clocks of a trial, and the DAC's from its design currents. The comparator and its
SR latch draw the remainder, which is below the rounding of these figures.

.. list-table::
   :header-rows: 1

   * - block
     - current (nA)
     - power (uW)
   * - reference generator, 100 nA into ``iref``
     - 101
     - 0.12
   * - bias
     - 101
     - 0.12
   * - DAC (its PMOS reference of 40 nA and the 20 nA source)
     - 60
     - 0.07
   * - mid-rail, always-on divider 342 nA, stiff divider 854 nA while the clamp is closed
     - 370
     - 0.44

The always-on divider sets vmid's standing offset, so it cannot be weakened further without a buffer: a divider
that holds vmid within 25 mV at 20 nA at ss_cold draws at least about 320 nA at tt.

Modes
-----

A host runs NECIA in one of two ways with its pins alone. In continuous use ``sleep`` stays low and conversions
follow each other every 952 clocks. The first conversion after reset or wake-up is a binary search, and every
later one the predictive search. In single-shot use ``sleep`` is high between readings, and each reading is a
wake-up followed by one conversion, which is always a binary search and starts from a full-scale residue in its
first trials.

.. list-table::
   :header-rows: 1

   * - quantity
     - continuous
     - single shot
   * - time from the release to ``valid``
     - 952 clocks a conversion
     - 1,114.2 us (1,114 clocks)
   * - energy at tt
     - 0.73 nJ a conversion
     - 0.953 nJ a reading
   * - maximum DNL, model, tt / ss_cold / ff_hot
     - 0.132 / 0.129 / 0.176 LSB
     - 0.131 / 0.191 / 0.133 LSB
   * - maximum INL, model, tt / ss_cold / ff_hot
     - 0.146 / 0.211 / 0.126 LSB
     - 0.167 / 0.222 / 0.088 LSB

The time and energy of a reading come from the conversion bench at tt and 0 nA in the CI run (``reading_time_us``,
``reading_energy_nj``, extracted core, 0.934 to 0.959 nJ over the five test currents), from the release of ``rst_n``, which ends power-down through the same two flip-flops as
the fall of ``sleep``, to the first ``valid``, with the reference current included. The wake count draws more
than a conversion (1.36 uW at tt), since the stiff divider is in while the clamp is closed. The DNL and INL
come from the model bench's ramps of about 16 conversions or readings a code in the CI run, each figure known to
0.06 LSB, on blocks characterised from the extracted core. The conversion energy is the conversion bench's power at tt and 0 nA over
952 us.

In single-shot use the average analog power is the energy of each reading plus the sleep current for the rest of
the time. With the reading energy at tt:

.. list-table::
   :header-rows: 1

   * - readings a second
     - with the sleep current of tt (1.32 nA at 1.2 V)
     - with the sleep current of ff_hot (4.13 nA at 1.32 V)
   * - 1
     - 2.54 nW
     - 6.39 nW
   * - 10
     - 11.1 nW
     - 14.9 nW
   * - 100
     - 96.7 nW
     - 100.1 nW

Below about two readings a second with the sleep current of tt, and six with that of ff_hot, the sleep current takes more energy than the readings.

``make model-records`` also reads a ramp of 64 readings a code with sleep between readings and draws its transfer
and linearity (``transfer_single_shot``, ``linearity_single_shot``). That longer run was not completed for the
present circuits, so those pictures are not in ``doc/images`` yet.

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's noise is an
estimate. The model bench runs ``.noise`` on the loaded comparator (``inp`` with the node's capacitance and the
sensor, ``inn`` with the hold) with the strobe high, its internal drains held at the level they pass halfway
through integration. The input-referred density is integrated from 1 kHz to 1/(2 t_int), where t_int is the
integration time taken from a transient of the same comparator at the same corner (5.1 ns at tt, 10.0 ns at
ss_cold, 3.8 ns at ff_hot). The estimate is 119 uV rms at tt, 103 uV at ss_cold and 143 uV at ff_hot, against a
budget of 0.5 mV, and the model draws a Gaussian of that rms at every strobe from a fixed seed. The latch's noise
during regeneration is not included (``doc/notes/comparator-noise-estimate.md``).

Logic timing
------------

``necia_ctrl`` is placed and routed on sg13g2_stdcell by the kit's stock OpenROAD flow with a 1 MHz clock, the
release of ``rst_n`` and ``sleep`` timed for recovery and removal, and the slow (1.08 V, 125 C) and fast (1.32 V,
−40 C) Liberty with a 5 % derate (``doc/flow.rst``). The kit has no standard-cell Liberty at 1.0 V. The 1.0 V margin
is therefore an estimate: kit inverter and NAND chains simulated in ngspice on ss devices are at most 1.28 times
slower at 1.0 V 0 C than at 1.08 V 125 C, which stretches the longest register path to about 17.6 ns against the
1 us period and the longest half-period path to about 11.2 ns against 500 ns.

Plots
-----

The plots are drawn by ``doc/plots/datasheet_plots.py`` from recorded runs (``make datasheet-plots``, or
``make plots`` on the records already in ``build/records``).

.. list-table::
   :header-rows: 1

   * - image
     - contents
     - source
   * - ``images/transfer.png``
     - code against input current on a slow ramp
     - model, ss_cold, ``make model-records`` on the earlier circuits
   * - ``images/linearity.png``
     - DNL and INL against code, from a ramp of 64 conversions a code
     - model, ss_cold, ``make model-records`` on the earlier circuits
   * - ``images/spectrum.png``
     - spectrum of 1,024 conversions of a 29.75 Hz sine at 90 % of full scale
     - model, ss_cold, ``make model-records`` on the earlier circuits
   * - ``images/conversion.png``
     - node, hold and vmid through one conversion at +15 nA
     - extracted core, tt, ``make records``
   * - ``images/wakeup.png``
     - vmid, node, hold and the bias current after power-down is released
     - extracted core, tt and ss_cold, ``make records``
   * - ``images/necia_bias.png``, ``images/necia_dac.png``, ``images/necia_integrator.png``,
       ``images/necia_midrail.png``, ``images/necia_comparator.png``
     - the drawn cells
     - ``make snapshots``

.. image:: images/transfer.png

.. image:: images/linearity.png

.. image:: images/spectrum.png

.. image:: images/conversion.png

.. image:: images/wakeup.png

.. image:: images/necia_bias.png

.. image:: images/necia_dac.png

.. image:: images/necia_integrator.png

.. image:: images/necia_midrail.png

.. image:: images/necia_comparator.png

Not run
-------

- The top level that joins the five drawn cells is not drawn, and its wiring is not extracted.
- The flow's own DRC and LVS of the logic were not run (the flow's ``make lvs`` fails as installed).
- The hold matches the node within 5 % only at tt, because the sensor's 5 pF does not follow the MIM corner.
- The whole CI took 82.8 minutes of wall time and 449 CPU-minutes on 8 cores, over its budget of 60 minutes and
  200 CPU-minutes (``doc/cpu_time.rst``).
