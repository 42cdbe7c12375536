Real-number model
=================

``model/necia_model.sv`` runs the unchanged ``necia_ctrl`` in Icarus against three analog nodes, the integrating
node, the hold and vmid. On every edge of ``clk`` and every change of ``pd``, ``clamp`` or ``dpm`` each node is
advanced from the last event by the exact solution of its own linear equation, with the currents of the other
nodes held at their values at the start of the interval. The sensor current is taken at the middle of the
interval, so a step is at most half a clock.

Equations
---------

With the clamp open the node follows

    C_node dV_node/dt = i_in − (V_node − V_return) / R_sensor + i_dac − i_leak,node

where the DAC gives +(I_up + s_up (V_node − V_mid)) with ``dpm`` low and −(I_down + s_down (V_node − V_mid))
with ``dpm`` high. The hold loses i_leak,hold, and vmid follows

    C_mid dV_mid/dt = (V_div − V_mid) / R_th + i_dump

with R_th the always-on divider's Thevenin resistance and the dump taking the half of the DAC that is not on the
node. Each ``dpm`` edge adds q_0 + C_sw (V_mid − V_node) to the node, with q_0 and C_sw for the edge's own
direction.

When the clamp closes, node, hold and vmid share their charge at once. While it stays closed the stiff divider
is switched in, and they move together on C_node + C_hold + C_mid toward the divider through R_th,clamp, the two
dividers in parallel, carrying the sensor and DAC currents, and the node sits the static drop
(i_in + i_dac) R_on above vmid. In power-down both dividers
are open at the top, the DAC is off and vmid falls through the always-on divider's lower half, 2 R_th.

The comparator reports ``comp`` high 4 ns after the strobe when V_node − V_hold exceeds V_os plus a Gaussian of
the noise estimate's rms, drawn from a fixed seed (``+seed``, default 1). Given ``+strobes=FILE``, the model
writes V_node − V_hold at every strobe to that file, and each record ends with the last strobe's difference as
``residue_v``, which the agreement bench reads as the transistor bench reads its last trial's residue.

Parameters
----------

The model reads one file, named by ``+params``, of ``name = value`` lines in SI units. A missing, repeated,
unknown or unparsed entry stops it. ``benches/model/characterise.tcl`` writes the file from four decks run at the
bench's own corner on the extracted core, and ``model/ideal_blocks.txt`` holds ideal blocks for the logic bench
and for the search's own SNDR.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - tt
     - ss_cold
     - ff_hot
   * - I_up, I_down (nA)
     - ``dac.sp``
     - 20.129, 20.130
     - 20.076, 20.081
     - 20.158, 20.189
   * - s_up, s_down (pA/V)
     - ``dac.sp``
     - −5.5, 35.0
     - −3.2, 31.7
     - −5.2, 19.4
   * - q_0 rise, fall (fC)
     - ``dac.sp``
     - 0.612, −0.615
     - 0.537, −0.615
     - 0.716, −0.716
   * - C_sw rise, fall (fF)
     - ``dac.sp``
     - 1.341, 1.224
     - 0.799, 0.232
     - 1.243, 1.175
   * - C_node, C_hold (pF)
     - ``node.sp``
     - 10.080, 10.137
     - 10.578, 11.132
     - 9.582, 9.143
   * - i_leak node, hold (pA)
     - ``node.sp``
     - −1.43, −1.43
     - −0.20, −0.20
     - −12.50, −12.51
   * - V_os (mV), R_on (kohm)
     - ``node.sp``
     - −0.108, 2.27
     - +0.035, 4.73
     - −0.193, 1.88
   * - noise (uV rms, estimate)
     - ``noise.sp``
     - 119
     - 103
     - 143
   * - V_div (V), R_th, R_th,clamp (kohm), C_mid (pF)
     - ``midrail.sp``
     - 0.5992, 877, 351, 10.20
     - 0.4992, 1166, 467, 11.19
     - 0.6594, 595, 239, 9.20

The values above are the parameter files that the model bench wrote at each corner in the clean CI run, with all
five blocks extracted.
Negative leakage flows into the node or hold.

Benches
-------

``tclsh benches/model.tcl model`` is the bench ``model`` of ``signoff/necia.toml``. It characterises the blocks,
records 1,024 conversions of a 29.75 Hz sine at 18 nA (29 cycles), starting 32 conversions after the first
``valid`` and reading ``code`` 2 us after each conversion's ``valid`` time, whether or not ``valid`` came, and a
ramp from −20.5 to +20.5 nA over 2,100 conversions, about 16 a code. It prints ``sndr_db`` from the record's DFT,
the number of conversions lost in the record, and ``dnl_lsb`` and ``inl_lsb`` from the code edges of the ramp
with ``dnl_resolution_lsb``, one conversion against the mean count a code, together with the main parameters.
The same ramp is then read as a host that sleeps between readings would read it. Each reading starts every
1.5 ms with ``sleep`` falling, takes the first code after wake-up, which is a binary search after a full-scale
first trial, and raises ``sleep`` again, and the bench prints ``dnl_single_shot_lsb``, ``inl_single_shot_lsb``
and the readings lost. ``tclsh benches/model.tcl agreement`` converts −15, 0 and +15 nA on the transistors and
in the model at the same corner. It prints ``diff_lsb``, the largest code difference, and ``analog_diff_lsb``,
the model's analog error less the transistors', each from its own last trial's residue on the node capacitance
characterised in the same run. ``make model-records`` runs longer records at every corner (``doc/runs.rst``).

Limits of the model
-------------------

- Leakage is a constant at mid-rail, while the open clamp's current changes with the node by about 2 pA/V at tt
  and 19 pA/V at ff_hot.
- The charge of a ``dpm`` edge on the dump side, and any kickback of the comparator, are not modelled. Kickback
  acts alike on node and hold, which have equal capacitance at tt.
- The comparator decides at the strobe edge with no metastability.
