Wake-up junction current and BIAS_EN cases
==========================================

Every figure here was simulated on the extracted core with the schematic match, coupling and divider, and each names its run folder under ``build/``.

Junction figure
---------------

The wake bench closes the G to REF bypass for 3 us after BIAS_EN rises and then opens it. While the part wakes, NW falls from VDD to its idle level, and the current through the CTRL to NW join is mostly the well's charging current. The join peak is printed as ``join_max_ua`` and holds no limit.

The row ``wake_junction`` reads ``junction_max_ua``, the forward current of the well junctions. The bench takes the deepest forward bias of the well during the wake-up (VDD - NW, 0 to 6 us after BIAS_EN) and reads the junction current at that bias from a DC sweep of the same circuit after the transient, awake and with the loop holding, where no charging current flows. The sweep moves NW with an offset at SENSE, as the wellrange bench does. Early in the wake-up RFOUT and OUTR are still near VDD, so the drain junctions are forward-biased as well, which the sweep does not reproduce. Every drain diffusion of the extracted array is smaller than its source (0.175 against 0.313 um2 and 1.3 against 2.52 um a finger, at the same width), so the sweep's current at the drains' deepest forward bias is added as a bound on their share. If the sweep never reaches the depth, the run is void and the row fails.

Wake bench
----------

Each corner was run with ``signoff sim signoff/nerveless_lna.toml wake --corner CORNER --out build/wake/CORNER``. Depths are in mV below VDD for NW, and in mV above NW for the higher of RFOUT and OUTR.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - ``wake_us`` (us, at most 5)
     - 1.687
     - 1.652
     - 1.433
     - 2.222
     - 1.667
   * - ``junction_max_ua`` (uA, at most 2.5)
     - 0.0021
     - 0.00064
     - 0.043
     - 0.00011
     - 0.564
   * - ``join_max_ua`` (uA)
     - 0.594
     - 0.576
     - 0.577
     - 0.574
     - 0.640
   * - ``nw_below_vdd_max_mv``
     - 511.8
     - 558.1
     - 445.3
     - 489.7
     - 574.5
   * - ``drain_above_nw_max_mv``
     - 511.6
     - 558.1
     - 440.8
     - 489.7
     - 514.7
   * - ``nw_below_vdd_mv`` (idle)
     - 391.7
     - 310.4
     - 373.6
     - 92.3
     - 574.4
   * - ``kick_mv``
     - -2.10
     - -1.57
     - -1.99
     - -2.46
     - -1.74
   * - ``gain_db`` (dB, at least 8)
     - 15.41
     - 11.23
     - 17.06
     - 13.46
     - 16.05

At four corners the deepest forward bias comes about 0.1 us after BIAS_EN, when NW has fallen and the outputs have not, and it lies 70 to 400 mV deeper than idle. At fs_hot the idle level is the deepest, and the junction figure is the idle junction current (0.467 uA) plus the drains' bound at 514.7 mV (0.097 uA). The join peak is charging current at every corner. It comes within 0.1 us of BIAS_EN rising, and at fs_hot when the bypass opens.

EN dropped during the wake-up
-----------------------------

Two cases run the wake bench's sequence with analog sources and no sequencer logic, at ss_cold. IBIAS follows BIAS_EN.

- ``wake_drop_charge``: BIAS_EN and FAST_EN fall 1.5 us after BIAS_EN first rises (the middle of CHARGE) and rise again 0.5 us later.
- ``wake_drop_open``: BIAS_EN falls 0.1 us after the bypass opens and rises again 0.2 us later, with FAST_EN left low.

Each case runs with ``restart=0``, where FAST_EN opens the bypass at the wake bench's time (after 1 us of charge in the first case and never closes it again in the second), and with ``restart=1``, where the bypass is closed for a whole 3 us CHARGE from the last rise of BIAS_EN, as the sequencer's count does for a new EN. ``make wake-cases`` runs them with ``runs/wake_cases.toml``, one run folder a case in ``build/wake-cases/BENCH.ss_cold`` with both points in it. Settling and gain are counted from the last rise of BIAS_EN.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12

   * - Figure
     - drop_charge, restart=0
     - drop_charge, restart=1
     - drop_open, restart=0
     - drop_open, restart=1
   * - ``wake_us`` (us, at most 5)
     - **6.239 missed**
     - 1.142
     - **6.799 missed**
     - 1.078
   * - ``junction_max_ua`` (uA, at most 2.5)
     - 0.00064
     - 0.00064
     - 0.00064
     - 0.00064
   * - ``join_max_ua`` (uA)
     - 4.335
     - 4.335
     - 5.154
     - 5.154
   * - ``nw_below_vdd_max_mv``
     - 558.1
     - 558.1
     - 558.1
     - 558.1
   * - ``gain_db`` (dB, at least 8)
     - 11.23
     - 11.23
     - 11.23
     - 11.23

The join peaks over 2.5 uA come at the falling edge of BIAS_EN (1.501 us and 3.101 us after the first rise). The power-down switch pulls CTRL to VDD there and charges the well back up, so the current is charging current, and the well is then shallower than at idle. The well is never deeper than in the first 0.2 us of the first wake-up (558.1 mV, as in the wake bench). The junction figure is therefore the same as the wake bench's at ss_cold, 0.64 nA.

RFOUT misses 5 us in both cases with ``restart=0``. The short sleep discharges REF, and without a full CHARGE after the last rise, the error left between G and REF decays through Rg(Cc + C_G) with the inverter gain on it. With the count restarted, RFOUT settles in 1.14 us and 1.08 us. The sequencer clears every register when EN falls and restarts the count from CHARGE when EN rises, so BIAS_EN never rises without a full CHARGE after it, and the ``restart=0`` settling does not apply to the part as built. The same sequence with the routed logic is the ``wakeup_toggle`` case of the wake-up cases (at tt).
