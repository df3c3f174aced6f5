Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the failing case that was shown, its severity, the fix, and the test or run that covers it. Rows 1 to 7 are the review of the plan, row 8 a later case on the drawn core, rows 9 to 13 the review of the plan for the drawn core, the crossings and the model, rows 14 to 18 the review of the plan for the power-down and wake-up, rows 19 to 23 the review of the plan for the mixer's transconductor, rows 24 to 26 the review of the sequencer and the front end as built, and row 30 one finding of the review of the plan for the drawn front end, the chain's model and the simulation cost (its rows 27 to 29 belong to the drawn front end, which is not built yet). Rows 15 to 18 are covered by the benches of the wake-up sequencer lna_wake and by the wake-up cases outside CI (``make wakeup-cases``, ``doc/wakeup_cases.rst``). Figures are from the extracted core with the match, coupling and divider (and, for rows 19 to 23, the transconductor) as schematics, from ``make test`` (``signoff run signoff/nerveless_lna.toml``) unless another run is named.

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
     - Power split at 200 uA main and 150 uA replica, main and replica built from 8 and 6 separate unit instances, error budget written in ``lna/budget.py``. The row is still missed on the extracted core with the power-down (62.9 mV over the 30 samples of the sign-off run, 68.2 mV over 300 of ``make mismatch``): the budget shows that the main stage alone gives 47 mV at the fixed current density of VGS = VDD/2, so no replica ratio within 500 uW meets it. The row is on ``signoff/pending`` and ``doc/notes/dc-sigma.md`` records three attempts.
     - Row ``dc_sigma``; ``make budget`` (array bench at tt through ``python3 -m lna.budget``), printing every share.
   * - 2
     - ff_hot with cap_cmim at 0.9 of its value, 2.400 GHz, 40 fF gate side and no real part: S11 of -5.5 dB.
     - serious
     - Gate side of 104 fF: 67 fF of main stage with its Miller part (array bench, c_gate_ff), a 31 fF NMOS shunt, which does not follow the cap corner, and 6 fF of wire. Match centred between the cap extremes (11.4 nH, 256 fF series cap, 2 pF coupling) on the rf bench at tt, ss_cold and ff_hot, and checked again on the extracted core, where it needed no retune. The loaded Q is 3.75 at tt and 3.84 at ss_cold (rf bench, match_q). S11 is -8.97 dB at ss_cold and -8.92 dB at ff_hot. On the extracted core the G port of lna_core reads 91 fF at tt (array bench), about 101 fF with the coupling plate and the gate feed.
     - Row ``s11`` at ss_cold and ff_hot (cap wcs and bcs).
   * - 3
     - Every corner, high A0 and deep forward bias: a plain Miller capacitor leaves the right-half-plane zero about twice the crossover, 45 to 52 degrees of margin.
     - serious
     - 12 kohm rppd nulling resistor (at least 2/gm6 at the lowest second-stage current) with 2 pF of Miller capacitance and a 10 uA second stage. Margin 78 to 89 degrees over the corners. A larger nulling resistor put its zero below the crossover and flattened the loop gain (``doc/notes/loop-phase-margin.md``).
     - Row ``loop_phase_margin`` at every corner; the probe's double-injection formula is checked against a loop of known gain in ``tests/test_loop_probe.py``. Row ``well_range_deep_margin`` (wellrange bench at fs_hot): 85.9 degrees with the well at its deep end.
   * - 4
     - ss_cold with Rg = 1 Mohm and 2 pF: a 2.9 us gate time constant, about 24 us to settle within 5 mV against the 20 us limit.
     - serious
     - Rg is rhigh of 298 kohm at tt (passives bench at 1 kHz), so Rg·(Cc + C_G) is about 0.63 us at tt. The startup bench prints V(G) - V(REF). Settling is 10.0 us at ss_cold.
     - Row ``startup`` at every corner, ss_cold the slowest.
   * - 5
     - fs_hot, 85 C: with the deep end of the well range where the junction current equals the sink current, the second stage has no gain left.
     - minor
     - The deep end is where the junction takes a quarter of the 10 uA sink current.
     - wellrange bench: at fs_hot the deep end is VDD - NW = 0.632 V with 2.50 uA of junction current, 37.9 dB of DC loop gain and 85.9 degrees of margin (row ``well_range_deep_margin``); at sf_cold the shallow end is VDD - NW = 0.045 V with 90.4 degrees (row ``well_range_shallow_margin``).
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
     - One drawn cell, lna_core, holds the array with its gate shunt and the error amplifier, with the NW well and its own ntap row more than 14 um from the amplifier's VDD well across a 10 um channel. CTRL and NW are separate ports joined at the top level. The cell passes DRC and LVS as one, and every binding row runs on its extracted netlist.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, extraction, row ``core_dc_error``); the layout fault ``well_on_vdd``, a via stack that ties the array's well to VDD, is caught by LVS as NW shorted to VDD.
   * - 9
     - Power at tt on the extracted core: a bench that sums device currents inside the core (@n.xdut.xarray...[ids]) finds no such devices in the flat, renumbered netlist, so the run is void and a met row fails; the well's junction current had no port to be read at.
     - serious
     - The power bench takes its figure from the supply alone and splits it at top-level nets (divider, IBIAS, core); the split inside the core comes from ``make split``, a ``--schematic`` run that says so. CTRL and NW are separate core ports, and a 0 V source across their join reads the junction current in closed loop.
     - Row ``power`` on the extracted core (439 uW); the power and wellrange benches read the junction current through the CTRL to NW join (0.08 nA at tt, 505 nA idle at fs_hot).
   * - 10
     - A planted fault in cells/lna_erramp.sp leaves the GDS and its extracted netlist unchanged, so dc_error stays near 2 mV and the fault is not caught; a layout fault in a configuration of kind models can only move a row; a GDS that is not rebuilt keeps the old layout.
     - serious
     - The circuit fault sits in a block that stays schematic (``divider_digits``, the lower divider body typed as 406 um). The layout fault lives in ``signoff/lna_core.toml`` with ``build = "make layout"`` and ``fails = "lvs"``. ``make layout`` rebuilds the GDS from ``layout/core.py`` with the venv's klayout module, and fails with a message when there is none.
     - Faults check of both configurations: ``divider_digits`` is caught by row ``dc_error``, ``well_on_vdd`` by LVS.
   * - 11
     - A model bench that instantiates lna_array by name simulates its schematic once only lna_core is listed; a lone unit with its well held at VDD - 0.4 V misses the well's shift over the corners (0.10 V at sf_cold, 0.58 V at fs_hot), about 1 dB through gm_p.
     - serious
     - Every bench instantiates lna_core and probes only its ports and top-level nets. The array bench takes the unit's gm and gds from lone kit devices biased at the core's REF and NW, and the rest from the core's ports. The model (``lna/model.py``) takes the core's two-port y-parameters and output noise current between G and RFOUT from the twoport bench, which instantiates the extracted lna_core with the loop closed at each corner. The model bench simulates every block bench and the whole circuit through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and refuses a deck that includes any cell file but the top level.
     - Every bench of ``signoff/nerveless_lna.toml`` on the extracted core. Row ``model_gain``: the model is within 0.04 dB of the rf bench at every corner, and within 0.04 dB at the 60 points of ``make sweep``.
   * - 12
     - ss transistors with bcs passives: about 90 of the 104 fF gate side is MOS, which the ss card thickens while the cap_cmim shrink, so the match moves with both; a crossing configuration in signoff/ would be swept into CI, where its rows without benches fail.
     - serious
     - The crossings run on the design as it ships, after the draw, from ``runs/crossings.toml`` outside signoff/, bench by bench with ``signoff sim --corner``.
     - ``make crossings`` writes ``doc/crossings.rst``: all 30 figures met on the extracted core, the closest S11 of -7.17 dB at ss_bcs.
   * - 13
     - The area and the "extracted" marking covered only the core: the 11.4 nH inductor, about 2,800 um2 of MIM and 920 um of rppd lie outside lna_core; the 15 fF route to the mixer vanished with the array's wire loads, so the gain read high.
     - serious
     - The gate shunt is drawn inside the core. The estimates of the wires outside the core (15 fF route to the mixer, 4 fF gate feed, 4 fF REF feed) and of the unextracted well junction (15 fF) sit at the top level in ``lna_wires``. The area is stated as the drawn core plus an estimate of the rest, and figures are marked as extracted core with schematic match, coupling and divider.
     - The README's area table; row ``gain`` on the extracted core with the route estimate (15.5 dB at tt).
   * - 14
     - The divider header took the raw active-high BIAS_EN, so the PMOS header conducted in power-down and blocked when awake: in power-down REF and G sat at VDD/2 with NW at VDD and the array drew a few hundred uA.
     - serious
     - lna_core regenerates the power-down level on VDD in its BIAS_EN receiver and exports it as BIAS_OFF, which gates the header. The header is 12 um at L = 0.13 um, 201 ohm at ss_cold (``signoff sim runs/bias.toml switches``), under the 0.1 % of the ratio.
     - Rows ``sleep_current_tt`` and ``sleep_current`` (sleep bench): 11.5 nA at tt, 368 nA at ff_hot, the worst corner. Planted fault ``header_gate_on_enable`` (the header gate wired to BIAS_EN) is caught by ``sleep_current``. Row ``wake_function``: 11.2 dB at ss_cold after the wake-up.
   * - 15
     - One fixed count cannot put READY within 1 us of the settled output at every corner, and the wake-up is set by the divider's time constant, not by the loop: ss_cold needs the bypass closed for 8.1 time constants (2.45 us) before A0 times the error left on REF is under 5 mV.
     - serious
     - FAST_EN closes a transmission gate across Rg (NMOS 1 um, PMOS 2 um, 27 kohm at ss_cold in the same run), so REF and G charge together, for 3 us (96 cycles at 32 MHz). The gate is small so that the charge it leaves on G when it opens is a few fC. The target is READY at most 5 us after EN and never before the output is within 5 mV.
     - Rows ``wake_time`` and ``wake_junction`` (wake bench): the output is within 5 mV of its final value 1.43 us (ff_hot) to 2.22 us (sf_cold) after BIAS_EN rises, before the bypass opens, and the opening moves RFOUT by 1.6 to 2.5 mV. The junction current at the deepest forward bias reached is at most 0.56 uA (fs_hot), read from a DC sweep after the transient, and the largest current through the CTRL to NW join, which also carries the well's charging current, is 0.64 uA (``doc/notes/wake-junction-figure.md``; with BIAS_EN dropped and raised again at ss_cold, ``make wake-cases`` and ``doc/wake_cases.rst``, the join peaks at 4.3 and 5.2 uA while the junction carries 0.0006 uA). With the routed lna_wake acting on the whole front end (wakeup bench, nerveless_rx), READY comes 4.47 us after EN at every corner, 1.09 us (ss_cold) to 1.27 us (fs_hot) after RFOUT and GOUT are both within 5 mV for good (rows ``ready_time`` and ``ready_margin``), and the tone after READY has 12.2 dB of gain to RFOUT at ss_cold (row ``wakeup_function``).
   * - 16
     - Going to sleep needed clock edges: the radio drops EN and stops its crystal within the synchroniser and state edges, the state stays ON and the part draws 366 uA for the whole sleep.
     - serious
     - EN low clears every register of lna_wake asynchronously, and is released through a two-flop synchroniser like RST_N. Waking stays synchronous.
     - Row ``logic_bench`` (logic bench): EN falling in each state with CLK stopped one cycle later, every output 0 with no further edge, among 6483 checks with no failure. The planted fault ``en_clear_on_clock``, which takes EN through the synchroniser as data, is caught by it. In the wakeup bench EN falls in ON with the clock running, and BIAS_EN follows 0.66 ns (ff_hot) to 1.21 ns (ss_cold) after it (clean-clone ``.ci/run`` of 2026-12-24); in the EN-toggle case of ``make wakeup-cases`` (tt) it follows 0.85 ns after each drop, in CHARGE and in SETTLE, and READY stays low until 4.45 us after the last rise of EN.
   * - 17
     - READY does not see VDD: at ss_cold, with VDD ramping 3 us after EN, the analog part starts without the bypass (10.0 us) while READY has been 1 since about 2.6 us.
     - minor
     - Interface rule: EN may be asserted only while VDD is within its range, and must be dropped before VDD goes. The README and the datasheet state it.
     - Case ``wakeup_vddlate`` at ss_cold (``make wakeup-cases``, ``doc/wakeup_cases.rst``): with VDD ramping in 1 us from 3 us after EN, READY rises 4.46 us after EN and RFOUT is within 5 mV for good 13.1 us after EN, so READY comes 8.6 us early, as the finding says. Its row ``vdd_late_ready_margin`` is marked missed there on purpose; the interface rule stands in the README and the datasheet.
   * - 18
     - ngspice's d_cosim bridges are ideal and have no DVDD, so the unpowered-sequencer case, the supply ramps in either order and DVDD at 1.14 V against VDD at 1.26 V cannot be run with it.
     - minor
     - The logic enters the wake-up bench as the routed gate netlist on the kit's standard-cell SPICE, powered from DVDD through a source impedance. Each receiver in lna_core has a pull-down on its input (0.15 um by 10 um, at most 2.4 uA from a driven line, at ff_hot), so an unpowered sequencer leaves the part asleep.
     - Rows ``ready_time``, ``ready_margin`` and ``wakeup_function`` (wakeup bench, routed lna_wake on DVDD through 0.5 ohm and 1 nH) at every corner. Cases of ``make wakeup-cases`` (``doc/wakeup_cases.rst``): with DVDD held at 0 V and EN, RST_N and CLK driven, BIAS_EN and FAST_EN stay within 1.1 mV of VSS and VDD draws 11.5 nA at tt and 368 nA at ff_hot with IBIAS off, as in the sleep bench. DVDD at 1.26 V against VDD at 1.14 V at ss_cold, and at 1.14 V against 1.26 V at ff_hot, give READY 4.47 us after EN, 1.09 and 1.27 us after RFOUT and GOUT have settled, and 12.2 and 16.5 dB of gain after it. At tt, DVDD at 1.14 V against VDD at 1.26 V and the reverse give READY 1.14 us after both outputs have settled, with 16.3 and 14.7 dB of gain. At the nine crossings (``make crossings``, ``doc/crossings.rst``) READY comes 4.47 us after EN, 0.47 us (ff transistors with wcs passives) to 1.25 us after RFOUT and GOUT have settled, with at least 12.0 dB of gain after it.
   * - 19
     - The transconductor missed 2.5 mS at ss_cold, and a loop of its own could not meet transconductance, GOUT mismatch and power together: 12 units gave 2.39 mS from RFOUT, and 13 units needed a 3-unit replica for a GOUT sigma of 85 mV at 496 uW of the 500 uW.
     - serious
     - The transconductor takes the LNA's replica bias: its PMOS bulks sit on NW, with no replica or error amplifier of its own, and its gates on a divider of their own (row 23). 14 units, from ``lna/budget.py`` (``make budget``), which gives 2.63 mS at ss_cold from the array bench's unit figures with the input and output divisions, 5 % over the limit, and 420 uW at tt with the divider. Co's bottom plate is on OUT.
     - Rows ``gm_transconductance`` (rx_rf bench): 2.64 mS at ss_cold, 4.74 mS at ff_hot. ``gout_sigma`` (rx_dc bench, 30 seeds at tt): 59.0 mV, against a budget of 65.6 mV. ``gm_power`` (rx_dc bench, tt): 419.8 uW. Planted fault ``gm_bulk_on_vddg`` (bulks on VDDG) is caught by ``gout_dc_error``.
   * - 20
     - The chain's noise figure sat at the 7 dB limit at ss_cold, each added unit loading the capacitive RFOUT, and a bench reading V(OUT) would count the load resistor's noise, which belongs to the mixer.
     - serious
     - The transconductor is placed against RFOUT on a 40 um route (4 fF), and the noise is read as the load current with the load resistor noiseless. With the planned 2 pF of Cc the rx_noise bench still read 7.07 dB at ss_cold, and no unit count from 10 to 18 met both rows, so Cc is 1.2 pF (``doc/notes/rx-noise-figure.md``).
     - Row ``rx_noise_figure`` (rx_noise bench): 6.95 dB at ss_cold, 5.58 dB at tt. At the crossings (``make rx-crossings``, ``doc/rx_crossings.rst``) it is missed, and listed there, at ss, 1.14 V and 85 C (8.13 dB, where the LNA alone reads 6.74 dB), at sf, 1.14 V and 85 C (7.38 dB) and at ss transistors with bcs passives (7.08 dB).
   * - 21
     - GOUT settled late, because a slow input high-pass passes RFOUT's last settling after the bypass opens to GOUT times A0: 4.8 to 6.1 us after EN against 5 us with 298 kohm and 2 pF.
     - serious
     - Rgm of 34.6 kohm rhigh with Cc of 1.2 pF and the gate side, about 45 ns, and no bypass. Its noise is 0.04 of the noise factor at ss_cold.
     - Row ``rx_wake_time`` (rx_wake bench, the wake bench's sequence): RFOUT and GOUT both within 5 mV 3.10 us (fs_hot) to 3.28 us (ss_cold) after BIAS_EN.
   * - 22
     - The plan's noise arithmetic took the bench load's share of the LNA's noise factor as 0.19, where a noise run of the extracted LNA gives 0.40.
     - minor
     - The chain's figure comes from the rx_noise bench on the whole front end, and the transconductor's share from ``lna/budget.py`` (gm_noise_factor, with the LNA's gain into it from the rx_rf bench).
     - Row ``rx_noise_figure``; ``make budget``.
   * - 23
     - The first form of the shared-well plan hung the transconductor's gates on the LNA's REF, which closed a second loop through the replica: RFOUT reached REF through Cc and Rgm, and the shared loop oscillated near 750 kHz with NW swinging 0.49 to 1.12 V.
     - serious
     - The gates are biased from REFG, a second lna_divider on VDDG with its header on BIAS_OFF, so nothing of RFOUT reaches REF.
     - Rows ``rx_loop_phase_margin`` (rx_loop bench, the LNA's loop probe with the transconductor on NW): 80.4 degrees (ff_hot) to 92.6 degrees (ss_cold). ``rx_startup`` (rx_startup bench): RFOUT and GOUT within 5 mV 5.6 us (ff_hot) to 12.0 us (ss_cold) after the ramp starts. ``rx_wake_time``: after settling NW moves by under 0.001 mV and OUTR by under 0.0004 mV at every corner, so the loop does not oscillate.
   * - 24
     - READY was judged against RFOUT alone. On the schematic core at sf_cold GOUT settled 4.53 us after EN, 0.41 us after READY, because the 45 ns high-pass at GG passes RFOUT's slow tail after the bypass opens, as its slope times the high-pass time constant, times A0.
     - serious
     - The wakeup bench drives nerveless_rx, and ``ready_margin`` is READY less the later of RFOUT's and GOUT's settling within 5 mV. With N_SETTLE at 32 the margin was 0.72 us (ss_cold) to 0.90 us (fs_hot) at the five corners, but only 0.09 us at ff transistors with wcs passives, where GOUT settled 4.00 us after EN. N_SETTLE is now 44 cycles, which puts READY 4.47 us after EN (``doc/notes/ready-against-gout.md``).
     - Rows ``ready_time``, ``ready_margin`` and ``wakeup_function`` (wakeup bench, nerveless_rx) at every corner: READY 4.47 us after EN, 1.09 us (ss_cold) to 1.27 us (fs_hot) after RFOUT and GOUT have settled, and 12.2 dB of gain to RFOUT at ss_cold (clean-clone ``.ci/run`` of 2026-12-24). At the nine crossings (``make crossings``, ``doc/crossings.rst``): READY 4.47 us after EN, a margin of 0.47 us at ff transistors with wcs passives (0.09 us with N_SETTLE at 32) and 0.71 to 1.25 us elsewhere, and at least 12.0 dB of gain. The EN-toggle case (``make wakeup-cases``): READY 4.45 us after the last rise of EN, 1.09 us after RFOUT and GOUT have settled, with 15.5 dB of gain.
   * - 25
     - CI took 50 min against the specification's 30: the routed logic at transistor level ran in ten runs (sleep 14 min a corner, wakeup 20), three wakeups waited for the sleep runs, and the header fault ran the sleep bench again at tt.
     - serious
     - The logic at transistor level runs in one bench a corner (wakeup, which also takes the sleep entry), with the clock in two bursts. The sleep bench is analog, with BIAS_EN and FAST_EN from sources through 2 kohm, and the header fault is aimed at it. The configurations run side by side, and the wakeup bench alone runs at reltol 1e-3, which gives the same row figures at every corner in about half the time (``make tolerance``, ``doc/notes/wakeup-tolerance.md``).
     - Clean-clone ``.ci/run`` with an empty HOME on the 8-core machine with no other simulation running: 18 min 44 s on 2026-12-24. The first 95 s were the venv, then pytest, the layout and the flow side by side. nerveless_lna then took 1029 s, of which 1008 s were the spec phase and 20 s the faults, with lna_core's 15 s beside it. Five faults of five were caught, lna_core ended in SIGNOFF PASS and nerveless_lna in SIGNOFF OPEN with dc_sigma alone open. ``make sim`` in a fresh clone took 15 min 9 s, over the 12 minutes aimed at, because the wakeup bench alone takes 13 min 47 s at tt.
   * - 26
     - The chain's linearity record did not come from its decks as they stand: ``doc/rx_linearity.csv`` held the first form of the decks, and its ss_cold two-tone run had failed.
     - minor
     - Rerun at tt, ss_cold and ff_hot with the decks as they stand. A failed run stays in the record as failed, with its bench's own cause.
     - ``make rx-linearity`` (runs of 2026-12-24): input P1dB -12.95 dBm at tt and -15.77 dBm at ff_hot. The compression run at ss_cold failed its settling check at the 0 dBm level, and the three two-tone runs failed their IM3 slope (1.88 to 2.30). A trial showed that the deck's 12.8 ps step leaves an integration error 14 dB over the product at -50 dBm (``doc/notes/rx-linearity-settling.md``). The record keeps all four as failed, so the chain has no IIP3 in it.
   * - 30
     - The wakeup bench's sleep entry could alone exceed the 20-minute target: at ss_cold one clock train of 150 cycles took 20.0 min at reltol 1e-4 and 10.8 min at 1e-3, and a train run on through EN's fall and the asleep window would be about 700 edges.
     - minor
     - A second burst of 30 cycles around EN's fall, and the first burst ends 0.3 us past READY. Every transistor-level run is set by its edges: 155 and 30 cycles in the wakeup bench, 342 in the toggle case. The configurations run side by side, and the tolerance note was made again on the nerveless_rx deck.
     - Each wakeup corner's run time in the sign-off log: 868 s (sf_cold) to 933 s (fs_hot) in the clean-clone ``.ci/run`` of 2026-12-24, all five corners at once. ``make tolerance``: 791 to 975 s at reltol 1e-3 and 1498 to 1753 s at 1e-4, with 8 cores busy (N_SETTLE at 32).
