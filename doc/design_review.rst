Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the failing case that was shown, its severity, the fix, and the test or run that covers it. The last row is a later case on the drawn core. Figures are from the schematic, from ``make test`` (``signoff run signoff/nerveless_lna.toml``) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - tt, 30 samples: with 290 uA of main current and a four-unit replica, the output DC sigma was estimated at 45 mV, and a longer L was wrongly taken to shrink the 2 nm length term.
     - serious
     - Power split at 200 uA main and 150 uA replica, main and replica built from 8 and 6 separate unit instances, error budget written in ``lna/budget.py``. The row is still missed (58.4 mV): the budget shows that the main stage alone gives 47 mV at the fixed current density of VGS = VDD/2, so no replica ratio within 500 uW meets it. The row is on ``signoff/pending`` and ``doc/notes/dc-sigma.md`` records three attempts.
     - Row ``dc_sigma``; ``make budget`` (array bench at tt through ``python3 -m lna.budget``), printing every share.
   * - 2
     - ff_hot with cap_cmim at 0.9 of its value, 2.400 GHz, 40 fF gate side and no real part: S11 of -5.5 dB.
     - serious
     - Gate side of 104 fF: 67 fF of main stage with its Miller part (array bench, c_gate_ff), a 31 fF NMOS shunt, which does not follow the cap corner, and 6 fF of wire. Match centred between the cap extremes (11.4 nH, 256 fF series cap, 2 pF coupling) on the rf bench at tt, ss_cold and ff_hot. The loaded Q is 3.7 at tt and 3.8 at ss_cold (rf bench, match_q). S11 is -8.8 dB at ss_cold and -9.4 dB at ff_hot.
     - Row ``s11`` at ss_cold and ff_hot (cap wcs and bcs).
   * - 3
     - Every corner, high A0 and deep forward bias: a plain Miller capacitor leaves the right-half-plane zero about twice the crossover, 45 to 52 degrees of margin.
     - serious
     - 12 kohm rppd nulling resistor (at least 2/gm6 at the lowest second-stage current) with 2 pF of Miller capacitance and a 10 uA second stage. Margin 78 to 89 degrees over the corners. A larger nulling resistor put its zero below the crossover and flattened the loop gain (``doc/notes/loop-phase-margin.md``).
     - Row ``loop_phase_margin`` at every corner; the probe's double-injection formula is checked against a loop of known gain in ``tests/test_loop_probe.py``. The loop run at fs_hot with the well at the deep end of its range is not built yet and is listed on ``signoff/pending`` (``well_range_fs_hot``).
   * - 4
     - ss_cold with Rg = 1 Mohm and 2 pF: a 2.9 us gate time constant, about 24 us to settle within 5 mV against the 20 us limit.
     - serious
     - Rg = 270 kohm of rhigh, so Rg·(Cc + C_G) is about 0.57 us at tt. The startup bench prints V(G) - V(REF). Settling is 10.0 us at ss_cold.
     - Row ``startup`` at every corner, ss_cold the slowest.
   * - 5
     - fs_hot, 85 C: with the deep end of the well range where the junction current equals the sink current, the second stage has no gain left.
     - minor
     - The deep end is where the junction takes a quarter of the 10 uA sink current.
     - Control-range run at fs_hot, not built yet, on ``signoff/pending`` (``well_range_fs_hot``). It will follow with the corner work and feed the datasheet.
   * - 6
     - ff_hot (358 K): a port resistor given an instance temperature of 290 K still makes noise at the corner temperature, so a true 5.0 dB reads 5.4 dB.
     - minor
     - The noise bench's port resistor is noiseless (``noisy=0``) and the figure is 1 + S_out/(4 k T0 50 |H|^2) with T0 = 290 K.
     - ``tests/test_measure.py``: a matched 6 dB pad reads its loss in Python and through ngspice at 85 C with the pad held at 290 K.
   * - 7
     - Every corner of the tran bench: resolving the tone through the whole power-up takes about a million time points.
     - minor
     - The step is free during power-up (20 ns), and a pulse train of step marks forces 1/32-period steps only while the tone runs.
     - tran bench: 10,456 time points and 5 s at tt.
   * - 8
     - Layout: the array's n-well (NW) and the error amplifier's PMOS wells (VDD) are drawn in separate leaf cells, each passing DRC and LVS alone. Placed side by side with the wells touching, or with CTRL routed to the wrong ring, NW is shorted to VDD and the loop cannot correct, while every row still passes on two extracted leaves joined by schematic wires.
     - serious
     - A drawn core cell, lna_core, must hold both blocks with the two wells apart and CTRL on the NW ring only, pass DRC, LVS and extraction as one cell, and supply the extracted netlist of the binding benches. Not built yet, because no block is drawn in this release.
     - ``signoff/pending`` (``lna_core_layout``).
