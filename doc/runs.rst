Runs outside CI
===============

These runs are make targets on ``signoff/offline/necia_offline.toml``, or on ``signoff/necia.toml`` at other
inputs than its rows. Every figure below comes from transistors with all five analog blocks extracted from their
layouts (capacitance only), unless a section says that it was run on the earlier circuits, with the DAC, the
integrator and the comparator extracted, the 100 nA bias and the first mid-rail divider as schematics, and the DAC
of five reference units. Failures are listed with the passes.

DC inputs between the test currents
-----------------------------------

``make dc-inputs`` converts six inputs half an LSB inside codes at tt. It was last run on the earlier circuits
and not again after the bias, the DAC references and the mid-rail changed. Each reads the ideal code
floor(64 + iin / 0.3125 nA). The analog error comes from the last trial's residue, so it carries the generator's
share of the gain (its 1 Gohm returned to vdda adds 0.72 % to the current entering ``iref`` at tt).

.. list-table::
   :header-rows: 1

   * - input (nA)
     - ideal code
     - code
     - analog error (LSB)
   * - −17.656
     - 7
     - 7
     - +0.43
   * - −10.781
     - 29
     - 29
     - +0.26
   * - −4.219
     - 50
     - 50
     - +0.07
   * - +2.344
     - 71
     - 71
     - −0.03
   * - +8.906
     - 92
     - 92
     - −0.18
   * - +17.969
     - 121
     - 121
     - −0.34

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that the specification's ranges allow:
ss 1.32 V 0 C (``ss_cold_high``), ff 1.0 V 70 C (``ff_hot_low``), ss 1.0 V 0 C with bcs passives
(``ss_cold_bcs``) and ff 1.32 V 70 C with wcs passives (``ff_hot_wcs``). It was run again with all five blocks
extracted, the 40 nA bias, the DAC of two reference units and the mid-rail's two dividers. No block stopped
working or missed a row's limit there. The hold ratio misses the integrator's 5 % budget at every crossing, as it
does at ss_cold and ff_hot, because the sensor's 5 pF does not follow the MIM corner.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``iref`` below vdda (V)
     - 0.769
     - 0.700
     - 0.449
     - 1.020
   * - ``iref`` below vdda at 50 to 200 nA, bias ratio bench (V)
     - 0.708 to 0.821
     - 0.626 to 0.764
     - 0.388 to 0.502
     - 0.946 to 1.084
   * - ibn, ibp against 0.4 I(iref) at 50 to 200 nA (%)
     - −0.02 to +0.12
     - −0.26 to +0.11
     - −0.04 to −0.01
     - −0.16 to +0.50
   * - DAC up, down against I(iref)/5 (%)
     - −0.03, +0.15
     - −0.34, −0.36
     - −0.07, −0.04
     - −0.23, −0.07
   * - DAC up against down (%)
     - −0.19
     - +0.02
     - −0.03
     - −0.16
   * - bias wake-up to 1 % (us)
     - 32.1
     - 26.0
     - 32.3
     - 25.8
   * - vmid against vdda/2, clamp open (%)
     - −0.05
     - −0.07
     - −0.13
     - 0.00
   * - vmid offset at +20 and −20 nA of dump current (mV)
     - +22.6, −24.0
     - +11.2, −12.6
     - +12.7, −15.3
     - +19.8, −19.8
   * - hold over node and sensor
     - 1.053
     - 0.954
     - 0.954
     - 1.053
   * - R_on of the reset switches (kohm)
     - 2.05
     - 3.02
     - 4.80
     - 1.90
   * - 1 mV decision, either sign (ns, window 499 ns)
     - 16.1
     - 18.1
     - 30.8
     - 12.8
   * - wake-up, worst of −20, 0, +20 nA (us)
     - 61.6
     - 31.2
     - 39.6
     - 53.0

The DAC sink falls most at ff 1.0 V 70 C with the node 0.26 V below vmid (0.35 % on the extracted DAC), so the
conversions were run there and at ss 1.32 V 0 C, on the five extracted blocks. Every code is within the typical
row's ±1 LSB.

.. list-table::
   :header-rows: 1

   * - corner
     - −15 nA
     - 0 nA
     - +15 nA
   * - ff_hot_low
     - 16 (analog +0.22 LSB)
     - 64 (−0.01 LSB)
     - 111 (−0.20 LSB)
   * - ss_cold_high
     - 16 (+0.37 LSB)
     - 64 (−0.03 LSB)
     - 111 (−0.50 LSB)

The sink's fall moves no code.

Trial 2 after a full-scale residue
----------------------------------

``make second-trial`` converts +10.1 nA at ss_cold. Trial 1 tests code 64 against the whole input and leaves a
residue of about 120 mV, which the clamp shares with vmid, and trial 2 then tests code 96, 0.32 LSB below the
input. The conversion bench prints trial 2's residue and its error against that distance, and vmid at trial 2's
release against half the supply. The first row was run on the earlier circuits (``signoff sim`` of the same
bench before the mid-rail, bias and DAC changes), the second on the present ones.

.. list-table::
   :header-rows: 1

   * - circuit
     - trial 1 residue
     - vmid at release
     - trial 2 residue
     - trial 2 error
   * - earlier circuits, first mid-rail
     - +120.9 mV
     - +34.9 mV
     - +0.612 mV (0.162 LSB)
     - −0.158 LSB
   * - present circuits, stiff divider in while the clamp is closed
     - +120.9 mV
     - +27.0 mV
     - +0.595 mV (0.157 LSB)
     - −0.163 LSB

Trial 2 decides right in both, with 0.16 LSB to spare. The stiff divider takes vmid 8 mV closer to half the
supply at release but leaves trial 2's error where it was. That error includes the generator's share of the gain
at code 96 (0.45 % of 32 codes, about 0.14 LSB at ss_cold) and the charge that the switched drains and the sensor's 1 Gohm carry while
vmid relaxes. The CI's conversions print the same figures at the test currents: trial 2's error is −0.34 to
+0.37 LSB at ±15 nA and −0.50 to +0.54 LSB at ±19 nA at ss_cold, where trial 2 tests a level 16 and 28 LSB from
the input and a gain error counts for more. The model carries vmid with both dividers and agrees with the
transistors' last-trial analog error within 0.13 LSB at every corner (row ``agreement_analog``).

Records for the datasheet's plots
---------------------------------

``make records`` runs ``conversion_waves`` (one conversion at +15 nA, tt) and ``wakeup_waves`` (the wake-up at
0 nA, tt and ss_cold) and writes their waveforms into ``build/records``, each file headed by the run, the corner,
the bench's figures and the cells simulated as schematics. The conversion deck is the conversion bench with more
nodes saved, and it runs through ``benches/rerun.tcl`` in the same way. ``make plots`` draws ``conversion.png``
and ``wakeup.png`` in ``doc/images`` from them. The pictures were drawn again from records of the five extracted
blocks. The CPU times below are ``/usr/bin/time`` on ``signoff sim`` of the earlier circuits.

.. list-table::
   :header-rows: 1

   * - record
     - corner
     - figures
     - CPU time
   * - ``conversion_waves``, +15 nA
     - tt
     - code 111 (analog −0.29 LSB), 1.09 uW, no rerun
     - 271 s
   * - ``wakeup_waves``, 0 nA
     - tt
     - vmid 0.598 V and ibn 100.7 nA at 400 us after release
     - 11 s
   * - ``wakeup_waves``, 0 nA
     - ss_cold
     - vmid 0.498 V and ibn 100.4 nA at 400 us after release
     - 11 s

The whole target took 4.8 minutes of wall time, with at most 2 cores in use.

Model records
-------------

The figures below are from the earlier circuits. The target now also reads a ramp of 64 readings a code with sleep
between readings, and its run on the present circuits stopped at the bench's limit of 40 minutes, now 90, and
gave no figure. ``make model-records`` runs ``tclsh benches/model.tcl records`` at every corner
through ``signoff sim`` of
``signoff/offline/necia_offline.toml``. Each run characterises the blocks from the extracted core at its own
corner, then records 1,024 conversions of sines at 90 % of full scale (18 nA) at 3.08, 10.26 and 29.75 Hz, at
29.75 Hz with 10 nA and 2 nA, and at 29.75 Hz on ideal blocks (``model/ideal_blocks.txt``), each starting 32
conversions after the first ``valid``, and a ramp of 64 conversions a code. No conversion was lost in any record.
The three runs took 9.6 minutes of wall time and 28.2 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, 18 nA at 3.08 Hz (dB)
     - 42.03
     - 42.24
     - 41.86
   * - SNDR, 18 nA at 10.26 Hz (dB)
     - 41.88
     - 42.13
     - 41.75
   * - SNDR, 18 nA at 29.75 Hz (dB)
     - 40.73
     - 41.37
     - 40.98
   * - SNDR, 10 nA at 29.75 Hz (dB)
     - 37.12
     - 36.69
     - 37.03
   * - SNDR, 2 nA at 29.75 Hz (dB)
     - 22.45
     - 22.65
     - 22.33
   * - SNDR, 18 nA at 29.75 Hz, ideal blocks (dB)
     - 41.28
     - 41.28
     - 41.28
   * - maximum DNL, ramp of 64 conversions a code (LSB)
     - 0.069
     - 0.051
     - 0.072
   * - maximum INL (LSB)
     - 0.072
     - 0.137
     - 0.077

The SNDR of smaller sines falls with their amplitude, as the 7-bit quantisation sets it (about 6 dB for each
halving). The ideal blocks give the search's own SNDR, the same at every corner, and the characterised blocks move
it by less than 1 dB. The transfer curve, the linearity and the 29.75 Hz spectrum at ss_cold are pictured in
``doc/images`` (``make plots``).
