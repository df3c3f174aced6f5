# nerveless-lna

nerveless-lna is a 2.4 GHz low-noise amplifier for the receiver of a BLE-class radio on IHP SG13G2. A complementary inverter of sg13_lv devices amplifies the signal from a 50 ohm port through an L-section match. Its output DC level is held at VDD/2 by replica bias: a scaled replica of the inverter shares the PMOS n-well (NW) of the main stage, and an error amplifier drives that well so that the replica output sits at VDD/2. The well idles forward-biased about 0.4 V below VDD, so the loop can strengthen or weaken the PMOS. Nothing but the mixer touches the RF output. The technique follows "Replica-Based Automatic Bias Circuit for a Low-Voltage LNA" (Ceolin and Severo), sections II and III, moved from 0.4 V to a 1.2 V rail.

The IP sleeps when the radio drops its enable and wakes in a fixed sequence. A small clocked sequencer, lna_wake, on its own logic supply DVDD, turns the radio's EN into the two control lines of the analog part (BIAS_EN and FAST_EN) and a READY flag for the radio.

The receiver front end nerveless_rx places the mixer's transconductor against RFOUT: an inverter of the LNA's own unit whose PMOS bulks share NW, so the same replica loop holds its output at VDD/2.

```
             lna_match      lna_coupling     lna_core (drawn)
RFIN --C1--+-- M --Cc--+-- G ----------+---- main inverter (8 units) ---------- RFOUT --> mixer
           L, Q = 10   Rg (rhigh)      gate shunt       | NW, shared well
           |           |                                |
          VSS          |               replica inverter (6 units) ------------ OUTR
                       |                  ^                                      |
VDD --Rtop--+-- REF ---+------------------+                                      |
 lna_divider| Cdec     +---- REF --> lna_erramp: 5T OTA + Miller CS <-- SENSE ---+
VSS --Rbot--+                               |  ^ IBIAS, 1 uA
                                            +--> CTRL ---------------------> NW
```

```
           DVDD domain                              VDD domain
CLK ---->+------------+-- BIAS_EN --> lna_core receiver: bias, loop and well on; BIAS_OFF --> divider header
RST_N -->|  lna_wake  |-- FAST_EN --> lna_core receiver: G to REF bypass across Rg
EN ----->| (rtl/, SV) |
         +------------+-- READY --> radio
```

## Ports

| Port | Function |
|---|---|
| RFIN | 50 ohm RF input |
| RFOUT | RF output to the mixer, DC level VDD/2 |
| VDD | 1.14 to 1.26 V supply |
| VSS | ground |
| IBIAS | 1 uA bias current, sourced from VDD into an NMOS diode |
| CLK | 32 MHz clock from the radio's crystal, at DVDD levels |
| RST_N | asynchronous reset of the sequencer, active low |
| EN | enable from the radio, active high; low puts the IP to sleep at once, with no clock edge |
| READY | to the radio, high once RFOUT has settled |
| DVDD | 1.14 to 1.26 V logic supply of lna_wake |

Inside the IP, lna_wake drives the two control inputs of nerveless_lna:

| Port | Function |
|---|---|
| BIAS_EN | power-down control, active high: bias, divider and loop on |
| FAST_EN | fast-charge control, active high: bypass across Rg closed |

## Blocks

| Cell | Contents |
|---|---|
| lna_match | 256 fF series cap_cmim, 11.4 nH shunt inductor as a lumped L with 17.5 ohm of loss (Q = 10 at 2.44 GHz); schematic |
| lna_coupling | 2 pF cap_cmim from M to the gates, rhigh of 298 kohm at tt from the gates to REF; schematic |
| lna_array | 8 main and 6 replica instances of one unit finger pair (NMOS 0.72/0.3 um, PMOS 1.84/0.3 um), interleaved, with end dummies, PMOS bulks on NW |
| lna_erramp | 5T OTA (NMOS pair of four units a side, PMOS mirror, 1 uA tail from IBIAS), PMOS common-source stage into a 10 uA sink, 2 pF Miller cap with a 12 kohm rppd nulling resistor, 1 pF well decoupling to VDD, and three power-down switches (IBIAS to VSS, the first-stage output to VDD, CTRL to VDD) |
| lna_receiver | a long pull-down NMOS on the enable line and two inverters on VDD, giving the power-down level and its complement |
| lna_core | lna_array, the 31 fF NMOS gate shunt on G, lna_erramp, a receiver for BIAS_EN and one for FAST_EN, and the G to REF bypass (a transmission gate), drawn as one cell by `layout/core.py`; ports G REF RFOUT OUTR SENSE CTRL NW IBIAS BIAS_EN FAST_EN BIAS_OFF VDD VSS |
| lna_divider | two 120 kohm rppd resistors, a PMOS header from VDD with its gate on BIAS_OFF, and a 2 pF decoupling cap_cmim; schematic |
| lna_wake | the wake-up sequencer, synthesisable SystemVerilog in `rtl/lna_wake.sv`, routed by the kit's stock OpenROAD flow (`make flow`); twelve flip-flops and 52 other cells on DVDD |
| nerveless_lna | top level: OUTR joined to SENSE and CTRL to NW, BIAS_OFF from the core to the divider's header, with the estimated loads of the wires outside the core |
| lna_unit | the unit finger pair and the end dummy, in a file of their own, which lna_array and gm_array include |
| gm_coupling | 1.2 pF cap_cmim from RFOUT to the transconductor's gates GG, 34.6 kohm rhigh from REFG to GG; schematic |
| gm_array | the transconductor: 14 lna_units in one row with a dummy at each end, PMOS bulks on the lna's NW; schematic |
| nerveless_gm | gm_coupling, gm_array, a second lna_divider on VDDG for REFG with its header on BIAS_OFF, and 2 pF cap_cmim from GOUT to OUT |
| nerveless_rx | the receiver front end: the lna's blocks wired as in nerveless_lna, nerveless_gm against RFOUT on a 40 um route, the NW route to gm_array with its well junction, and 0.1 ohm of VDDG and VSS rail between the core and the transconductor |

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside it. The unit finger pair of the array is repeated as separate instances because ngspice can drop `m=` on a subcircuit, and copies made with `m` share one mismatch draw. OUTR and SENSE, and CTRL and NW, are separate ports of the core, so that a bench can break the loop or read the well current at the join.

## Results

Every figure below is from the extracted core with the match, coupling and divider as schematics. The core is extracted by Magic (capacitance only) from the GDS that `make layout` builds, and the top level carries estimates of the wires outside it (15 fF route to the mixer, 4 fF gate feed, 4 fF REF feed) and of the well's junction to the substrate (15 fF), which extraction leaves out. Each figure comes from the bench named in its row, run by `signoff run signoff/nerveless_lna.toml` (`make test`) at the five corners of the specification, on the design with its power-down (run of 2026-12-23; the wakeup rows, on nerveless_rx, and the flow's slacks are from the clean-clone `.ci/run` of 2026-12-24).

| Figure | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| transient gain of a -40 dBm tone after power-up (tran) | at least 8 dB | 15.4 dB | ss_cold | 11.2 dB |
| gain at 2.44 GHz from EMF/2 (rf) | at least 8 dB | 15.5 dB | ss_cold | 11.3 dB |
| noise figure at 2.44 GHz (noise) | at most 7 dB | 5.09 dB | ff_hot | 5.79 dB |
| worst S11, 2.400 to 2.4835 GHz (rf) | at most -6 dB | -14.9 dB | ss_cold | -8.4 dB |
| supply power at 1.2 V, 27 C (power) | at most 500 uW | 438 uW | tt only | |
| abs(Vout - VDD/2), no mismatch (dcout) | at most 15 mV | 0.8 mV | sf_cold | 2.2 mV |
| output DC sigma, 30 seeds (dcout) | at most 40 mV | 62.9 mV, missed | tt only | |
| bias-loop phase margin (loop) | at least 55 deg | 86 deg | ff_hot | 80 deg |
| settling within 5 mV after a 1 us ramp (startup) | at most 20 us | 7.2 us | ss_cold | 10.1 us |
| loop margin at the deep end of the well range (wellrange) | at least 55 deg | | fs_hot only | 86 deg |
| loop margin at the shallow end of the well range (wellrange) | at least 55 deg | | sf_cold only | 90 deg |
| VDD current asleep, IBIAS off (sleep) | at most 100 nA at tt, 1000 nA at every corner | 11.5 nA | ff_hot | 368 nA |
| wake-up, BIAS_EN rising to RFOUT within 5 mV (wake) | at most 5 us | 1.69 us | sf_cold | 2.22 us |
| junction current at the deepest forward bias while waking (wake) | at most 2.5 uA | 0.0021 uA | fs_hot | 0.56 uA |
| gain of a -40 dBm tone after the wake-up (wake) | at least 8 dB | 15.4 dB | ss_cold | 11.2 dB |
| READY after EN, routed sequencer acting (wakeup, nerveless_rx) | at most 5 us | 4.47 us | ss_cold | 4.47 us |
| READY less the later of RFOUT's and GOUT's settling within 5 mV (wakeup, nerveless_rx) | at least 0 us | 1.14 us | ss_cold | 1.09 us |
| gain to RFOUT of a -40 dBm tone after READY (wakeup, nerveless_rx) | at least 8 dB | 15.5 dB | ss_cold | 12.2 dB |
| failures of the sequencer's self-checking bench (logic) | 0 | 0 | once, in Icarus | |
| outputs unknown after reset (logic) | 0 | 0 | once, in Icarus | |
| worst slack at the slow library corner, 5 % derate (flow) | at least 0 ns | | slow only | 0.296 ns |
| worst slack at the fast library corner, 5 % derate (flow) | at least 0 ns | | fast only | 0.125 ns |
| routing DRC and antenna violations (flow) | 0 | 0 | routed once | |

The sleep, wake and wakeup rows are the project's own, for the power-down and the sequencer below, and the logic and flow rows are the specification's rows for the sequencer. Of the stretch figures at tt, the S11 of -14.9 dB (at most -10 dB) is met and the noise figure of 5.09 dB (at most 5 dB) is missed. The stretch rows gate nothing. The output DC sigma is out of reach in this sizing (`doc/notes/dc-sigma.md` and its three attempt records): over 300 samples (`make mismatch`) it reads 68.2 mV, and the three attempts are recorded in `doc/notes/dc-sigma-attempt-1.md` to `-3.md`. Over the same 300 seeds (`make mismatch`, `doc/mismatch.csv`) the gain has a sigma of 0.074 dB at tt (mean 15.44 dB, 15.21 to 15.64 dB) and 0.12 dB at ss_cold (mean 11.25 dB, 10.95 to 11.59 dB), and the noise figure a sigma of 0.019 dB at tt and 0.039 dB at ss_cold, so the mismatch moves the DC level and hardly the RF figures. The loaded Q of the match is 3.78 at tt and 3.87 at ss_cold (rf bench, match_q). The gate side seen at the core's G port is 90.5 fF at tt (core_c_gate_ff of the model bench), main stage with its Miller part and the gate shunt. The core alone holds its output within 0.8 mV of VDD/2 at every corner of its own configuration (row core_dc_error of `signoff/lna_core.toml`). The model agrees with the transistors within 0.05 dB of gain at every corner (row model_gain, below).

The power-down devices moved the match. Against the design before them, the worst in-band S11 went from -8.97 to -8.42 dB at ss_cold and from -8.92 to -9.55 dB at ff_hot, and from -16.6 to -14.9 dB at tt, so the tuning now sits about 1 dB off the centre between ss_cold and ff_hot. At the crossings that move the cap corner against the transistors, which are the closest cases, it stays centred (-7.7 dB at ss_bcs and at ff_wcs, `doc/crossings.rst`), and every S11 row is met, so the match was not retuned.

At the crossings of the corners (`make crossings`, `doc/crossings.rst`, nine corners, runs of 2026-12-24), all 117 figures of the wakeup, rf, noise, dcout, loop, startup, sleep and wake benches hold on the extracted core. The wakeup bench drives nerveless_rx with the routed sequencer at transistor level, and the sleep bench is the analog one. The closest are a noise figure of 6.74 dB at ss, 1.14 V and 85 C, and an S11 of -7.7 dB at ss transistors with bcs passives and at ff with wcs. Also close are a DC error of 4.9 mV and a wake-up of 2.54 us at sf, 1.14 V and 85 C, a sleep current of 341 nA at ff, 1.14 V and 85 C, and a READY margin of 0.47 us at ff with wcs, where GOUT settles 4.00 us after EN. With the first count of 32 cycles in SETTLE that margin was 0.09 us, which set the count at 44 (`doc/notes/ready-against-gout.md`).

The power bench reads 365 uA from the supply at tt: 359 uA into the core, 5.1 uA into the divider, 1 uA of IBIAS, and 0.07 nA of n-well junction current through the CTRL to NW join (extracted core). The BIAS_EN pull-down draws 2.3 uA from the sequencer's supply, which is not part of the VDD figure. Inside the core, `make split` (a `--schematic` run of the schematic core) gives 197 uA of main stage, 148 uA of replica and 13.8 uA of error amplifier. The unit finger pair shows a channel noise factor of 0.84 (NMOS) and 1.55 (PMOS, well 0.4 V forward-biased) at 1 GHz, from the gamma bench at tt on lone kit devices. The kit's poly resistors make noise in `.noise`: a lone 2 kohm rppd reads 4kTR at 1 GHz, and a lone rhigh of about 300 kohm reads about 4kTR at 1 kHz and less at 1 GHz, where its own body capacitance shunts it (checked by hand runs, not by a bench).

### Model

`lna/model.py` predicts gain, noise figure and output DC error at 2.44 GHz. The signal path is a nodal analysis of five nodes (RFIN, M, G, REF, RFOUT) fed by the 50 ohm port. The match enters as C1 with its series loss, the shunt inductor with its loss and the plate loads, the coupling as Cc, Rg and its plate loads, the divider and the mixer load as shunt admittances, and the core as its two-port y-parameters between G and RFOUT. Every passive branch adds the thermal noise of its own conductance, 4kT Re(y), at the corner temperature, and the core adds its short-circuit output noise current. The noise figure is taken against the source at 290 K. The DC error is the signed sum of the error budget's systematic parts (`lna/budget.py`) plus the gate current's drop across Rg times the main stage's gain (`doc/notes/model-gate-offset.md`).

Its parameters are simulated at each corner by the model bench (`python3 -m lna.model`, a command bench of `signoff/nerveless_lna.toml` over the cells lna_match, lna_coupling, lna_core and lna_divider), through the header and netlist that signoff gives it, so the core is the extracted one:

| Bench | Gives the model |
|---|---|
| twoport | y-parameters and output noise current of lna_core with its top-level wire loads, loop closed, REF at ac ground |
| passives | C1, L and its loss, Cc, Rg (at 2.44 GHz and 1 kHz), the plate loads, the divider and the mixer load |
| array | the budget's systematic parts, A0 and the DC current into G |

The same bench runs the rf, noise and dcout decks at that corner and prints the model against them. Figures from `signoff sim signoff/nerveless_lna.toml model` at the five corners on the extracted core:

| Corner | Model gain | rf bench | Error | Model NF | noise bench | Model DC error | dcout bench |
|---|---|---|---|---|---|---|---|
| tt | 15.50 dB | 15.50 dB | 0.0003 dB | 5.03 dB | 5.08 dB | 1.26 mV | 1.26 mV |
| ss_cold | 11.36 dB | 11.37 dB | 0.002 dB | 5.70 dB | 5.68 dB | 1.23 mV | 1.23 mV |
| ff_hot | 17.08 dB | 17.06 dB | 0.012 dB | 5.70 dB | 5.83 dB | 2.07 mV | 2.07 mV |
| sf_cold | 13.51 dB | 13.54 dB | 0.030 dB | 5.27 dB | 5.33 dB | 2.41 mV | 2.41 mV |
| fs_hot | 16.17 dB | 16.14 dB | 0.036 dB | 5.48 dB | 5.53 dB | 1.28 mV | 1.31 mV |

At tt the model splits the added output noise, relative to that of the source, into 1.18 from the core, 0.80 from the match (almost all the inductor's loss), 0.19 from the mixer load's resistor and 0.006 from the coupling. The model's noise figure lies within 0.13 dB of the noise bench's. The model carries the core's noise as its short-circuit output current alone, so any noise that the core puts into G, and its correlation with the output noise, is left out; the difference has not been traced further.

`make sweep` runs the model bench at 1.14, 1.2 and 1.26 V and at 0, 27, 55 and 85 C at each process corner with its passives, 60 points with the block parameters taken at each, and writes `doc/sweep.csv` and `doc/sweep.png`. All 60 points meet the specification's limits: the model's gain runs from 11.1 dB (ss_cold, 1.14 V, 85 C) to 18.5 dB, its noise figure from 4.3 dB to 6.8 dB (ss_cold, 1.14 V, 85 C), its DC error from 0.5 mV to 4.9 mV (sf_cold, 1.14 V, 85 C), and it stays within 0.05 dB of the rf bench's gain at every point (run of 2026-12-23 on the design with its power-down, 5 min 46 s with two simulations at a time).

![model sweep](doc/sweep.png)

### Linearity, supply rejection and integration

From tone transients on the extracted core (`make linearity`, two runs a corner of `runs/rfchar.toml`), the input 1 dB compression point is -11.7 dBm at tt, -14.1 dBm at ff_hot and -5.1 dBm at ss_cold, and the IIP3 is -1.5, -3.7 and -3.3 dBm, with IM3 slopes of 2.97 to 3.05. At ss_cold the gain rises before it compresses, so its compression point sits only 1.7 dB below its IIP3. The tone decks use trapezoidal integration on a fixed step, because in trial runs while the decks were set up (recorded in their comments) the project's gear method read the gain 0.17 dB low at 32 steps a period, and a step that followed the two-tone envelope put numerical sidebands on the IM3 frequencies.

A small signal on VDD reaches RFOUT with +16.4 dB at 1 MHz and -4.5 dB at 2.44 GHz (`make psrr`, tt). At 1 MHz the gate is held to VSS by Cc and the shunt inductor while the PMOS sources move with VDD, so the IP needs a filtered supply. ESD protection at RFIN belongs to the pad ring: the match absorbs 553 fF of shunt capacitance at RFIN before the worst in-band S11 reaches -6 dB at ff_hot, its worst corner (`make padcap`). The input power that the IP stands without overstress is given under Power-down and wake-up. The datasheet, `doc/datasheet.rst`, carries these records with the mismatch, loop-off and well-junction figures.

![linearity](doc/linearity.png)

### Well control range

The loop holds the replica at VDD/2 by moving the well below VDD. The usable range runs from the shallow end, where the loop still has 20 dB of DC gain with the well near VDD (the second stage cannot pull NW fully to VDD), to the deep end, where the p+ to n-well junctions take a quarter of the 10 uA sink. Figures from the wellrange bench on the extracted core (`make junction`, and the sign-off run for sf_cold); the forward bias is VDD - NW.

| Corner | Idle forward bias | Idle junction current | Shallow end | Deep end | Margin, shallow / deep |
|---|---|---|---|---|---|
| tt | 0.392 V | 0.07 nA | 0.103 V | 0.744 V | 95 / 98 deg |
| sf_cold | 0.092 V | below 1 pA | 0.045 V | 0.786 V | 90 / 113 deg |
| fs_hot, 85 C | 0.574 V | 465 nA | 0.142 V | 0.632 V | 95 / 86 deg |
| ff_hot, 85 C | 0.374 V | 5.7 nA | 0.106 V | 0.631 V | 94 / 92 deg |

At 85 C the deepest forward bias in operation is the idle point at fs_hot, 0.574 V with 465 nA of junction current, 58 mV short of the deep end. The parasitic vertical PNP of a forward-biased PMOS is not in the kit's MOS model, so its current is not in these figures. An estimate from the kit's pnpMPA model, scaled to the 8.76 um2 of p+ source on VDD in the array's well (`make junction`, `doc/junction.csv`), puts its substrate current at 320 nA at the fs_hot idle point and 2.0 uA at the deep end at 85 C. It flows from VDD to the substrate and does not load the error amplifier's sink.

Mismatch moves the well's idle point. Over 100 fixed-seed samples of the dcout bench on the extracted core (`make mismatch` and `make mismatch-record`, `doc/mismatch.csv`), NW sits 50.3 to 140.6 mV below VDD at sf_cold, against a shallow end of 44.9 mV, and 550.7 to 601.1 mV below VDD at fs_hot, against a deep end of 632.1 mV, so no sample leaves the usable range. The sample nearest an end sits 5.4 mV inside the shallow end at sf_cold, with a replica error of 6.8 mV, the largest of the 100. The output offset has a sigma of 69.0 mV at sf_cold and 56.3 mV at fs_hot.

### Power-down and wake-up

The IP sleeps on BIAS_EN and wakes in a defined sequence that the clocked sequencer lna_wake, on its own logic supply DVDD, drives from the radio's EN. Both control lines are active-high and enter lna_core through a receiver on VDD with a pull-down on its input, so an unpowered sequencer leaves the part asleep, and every switch gate sees full VDD whatever the logic supply is.

| State | BIAS_EN | FAST_EN | What the core does |
|---|---|---|---|
| asleep | 0 | 0 | the mirror line (IBIAS node) is pulled to VSS, so tail and sink are off; the first-stage output and CTRL are pulled to VDD, so the second stage is off and NW sits at VDD with no forward bias; BIAS_OFF turns the divider header off, so REF and G fall to VSS and RFOUT sits at VDD through the PMOS |
| charging | 1 | 1 | bias and divider on; the bypass across Rg lets REF and G charge together from the divider, and the loop pulls NW down from VDD |
| on | 1 | 0 | the bypass is open and the charge it leaves on G decays through Rg |

The wake bench is the analog part's own: it drives BIAS_EN and FAST_EN together at time zero through 2 kohm from sources at the logic supply, switches IBIAS on with them, opens the bypass 3 us later (96 cycles of a 32 MHz clock, the divider's 8.1 time constants at ss_cold with margin), and sends a burst of a -40 dBm tone at 2.44 GHz at 6 us. The sleep bench is analog too: BIAS_EN and FAST_EN rise together through 2 kohm and fall together 1.5 us later with the bypass still closed, as when the radio drops EN in CHARGE, IBIAS follows them, and the VDD current is read from the transient 20 us after the fall, with IBIAS off and again with it switched back on. BIAS_EN's fall after EN and the DVDD current asleep belong to the routed sequencer and are read by the wakeup bench below. Figures from `signoff run signoff/nerveless_lna.toml` on the extracted core:

| Corner | VDD current asleep, IBIAS off | IBIAS left on | Wake-up to within 5 mV | Junction current, deepest forward bias | Largest CTRL to NW current | Gain after wake-up |
|---|---|---|---|---|---|---|
| tt | 11.5 nA | 1012 nA | 1.69 us | 0.0021 uA | 0.59 uA | 15.4 dB |
| ss_cold | 1.0 nA | 1001 nA | 1.65 us | 0.0006 uA | 0.58 uA | 11.2 dB |
| ff_hot | 368 nA | 1376 nA | 1.43 us | 0.043 uA | 0.58 uA | 17.1 dB |
| sf_cold | 3.0 nA | 1003 nA | 2.22 us | 0.0001 uA | 0.57 uA | 13.5 dB |
| fs_hot | 170 nA | 1174 nA | 1.67 us | 0.56 uA | 0.64 uA | 16.0 dB |

The limits are 100 nA at tt and 1000 nA at every corner asleep, 5 us to wake, 2.5 uA of junction current (a quarter of the sink) and 8 dB of gain. The join carries the well's charging current besides the junction's, so the wake bench reads the junction current from a DC sweep after the transient, with the part awake and the well held by the loop at the deepest forward bias that the wake-up reached, and adds the drain junctions' share as a bound while the outputs are still high (`doc/notes/wake-junction-figure.md`). The peak through the join is printed beside it. With BIAS_EN dropped and raised again at ss_cold (`make wake-cases`, `doc/wake_cases.rst`), the join peaks at 4.3 uA (dropped for 0.5 us in CHARGE) and 5.2 uA (dropped for 0.2 us after the bypass opens) as CTRL recharges the well, while the junction current stays at 0.0006 uA, because the well is never deeper than in the first wake-up. Without a new CHARGE after the last rise, RFOUT then takes 6.2 and 6.8 us to settle, missed in that record; with the 3 us CHARGE that the sequencer gives every new EN, it settles in 1.1 us. At every corner the output is settled before the bypass opens, and the opening moves RFOUT by 1.6 to 2.5 mV. Without the bypass the wake-up would be set by the bias loop's start-up, for which the nearest run is the start-up after a 1 us supply ramp (startup bench), 4.7 to 10.1 us over the corners; no wake-up without the bypass was run. The BIAS_EN pull-down draws 2.3 uA from the sequencer's output while awake (power bench, tt).

#### Wake-up sequencer

lna_wake (`rtl/lna_wake.sv`) is synthesisable SystemVerilog with a 32 MHz clock. Its state is held in the three output registers, so every output comes straight from a flip-flop and no decode glitch reaches a switch.

| State | BIAS_EN | FAST_EN | READY | Left when |
|---|---|---|---|---|
| SLEEP | 0 | 0 | 0 | EN and RST_N are high after the two-flop synchroniser |
| CHARGE | 1 | 1 | 0 | N_CHARGE = 96 cycles (3.0 us) have passed |
| SETTLE | 1 | 0 | 0 | N_SETTLE = 44 cycles (1.375 us) have passed |
| ON | 1 | 0 | 1 | EN or RST_N falls |

EN low or RST_N low clears every register through its asynchronous reset, so the IP goes to sleep at once, with no clock edge, and the radio may stop its crystal right after it drops EN. The release passes through a two-flop synchroniser, so the wake-up is synchronous: BIAS_EN rises on the third rising clock edge after EN, and READY 142 to 143 cycles after EN (4.44 to 4.47 us). A new EN restarts the count from CHARGE. N_CHARGE covers the divider's 8.1 time constants at ss_cold (2.45 us) with margin. N_SETTLE covers GOUT's settling after the bypass opens: at ff transistors with wcs passives GOUT was within 5 mV only 4.00 us after EN, 0.91 us after the opening (wakeup bench at that crossing, `make crossings`), so with the first 32 cycles READY came only 0.09 us after it; 44 cycles put READY 0.47 us after it and 0.53 us inside the 5 us of ready_time, and also exceed the gate's time constant Rg (Cc + C_G) of 0.87 us at ss_cold. The reasons stand beside the parameters in the RTL, with the runs that they come from.

The logic is checked three ways, each a bench of `signoff/nerveless_lna.toml`:

| Check | Bench | Result |
|---|---|---|
| self-checking Icarus bench against a reference model of the sequence and a model of the analog part's settling (its times per corner from the wake bench): normal wake-up at six settling times, EN and RST_N falling in each state, EN falling with the clock stopped one cycle later, EN pulses and drops shorter than a clock period, edges at five clock phases | logic (`rtl/tb/`) | 6483 checks, 0 failures |
| reset test: every register started unknown, RST_N applied, then released with EN low and with EN high | logic | 0 unknown outputs (6 unknown before reset) |
| the kit's stock OpenROAD flow, `make flow` (`flow/`), read one library corner at a time with a 5 % derate early and late on the flow's OpenRCX parasitics: setup, hold, recovery and removal on every flip-flop | flow | slack 0.296 ns at slow (1.08 V, 125 C) and 0.125 ns at fast (1.32 V, -40 C), both on the hold check from the first synchroniser flop to the second; 0 routing DRC and 0 antenna violations |

The planted fault `en_clear_on_clock` (`tests/faults/`) lets EN through the synchroniser as data, so that only RST_N clears the registers. The logic bench catches it: the sequencer stays awake when the clock stops right after EN drops.

The routed block is 100 um by 100 um (10,000 um2), with a 3,375 um2 core holding 64 cells of 1,101 um2, twelve of them flip-flops, and 639 fill cells. The stock power grid sets that size (`doc/notes/lna-wake-flow.md`).

![lna_wake](doc/lna_wake.png)

The whole wake-up runs in ngspice with the logic acting as the routed gate netlist (`6_final.v`) on the kit's standard-cell SPICE, mapped by pin name by `lna/gates.py` (`make gates`), 688 transistors with an estimated load of 0.1 fF/um on each routed net. The wakeup bench drives the whole front end, nerveless_rx with the extracted core, so READY is judged against both outputs, RFOUT and GOUT. VDD and VDDG come from one source, each through 0.5 ohm and 1 nH with 10 pF beside the pin, and DVDD from its own through 0.5 ohm and 1 nH, damped by 20 ohm, with 10 pF beside the pin. CLK is driven through 300 ohm and EN and RST_N through 2 kohm, with 0.2 ns edges, and IBIAS follows EN. RST_N is released first, EN rises 2 us into the run, a tone follows 6 us after EN, and EN falls again at 12.1 us, so the same run takes the part back to sleep. Each cycle of the transistor-level logic costs seconds of simulation and the registers only hold in ON and in SLEEP, so the clock runs in two bursts: 155 cycles from two cycles before EN to 0.3 us past READY, and 30 cycles from four cycles before EN falls. The DVDD current is read in ON, asleep with the clock running, and asleep with it stopped. The transient step is held to 1 ns, because with longer steps ngspice stopped on a clock edge at ss_cold and ff_hot (`doc/notes/gate-level-timestep.md`). This bench alone runs at reltol 1e-3 in place of the sign-off's 1e-4: at every corner it gives READY to the fifth digit, the margin within 3 ns and the gain within 0.003 dB of a run at 1e-4, in about half the time (`make tolerance`, `doc/notes/wakeup-tolerance.md`). Figures from the wakeup bench on the extracted core with the transconductor, couplings, match and divider as schematics, from the clean-clone `.ci/run` of 2026-12-24 (`signoff run signoff/nerveless_lna.toml`):

| Corner | READY after EN | RFOUT within 5 mV for good | GOUT within 5 mV for good | READY margin | Gain to RFOUT after READY | DVDD in ON | DVDD asleep, clock running | DVDD asleep, clock stopped | BIAS_EN fall after EN |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.47 us | 1.79 us | 3.33 us | 1.14 us | 15.5 dB | 12.7 uA | 10.4 uA | 11.0 nA | 0.87 ns |
| ss_cold | 4.47 us | 1.68 us | 3.38 us | 1.09 us | 12.2 dB | 11.4 uA | 9.5 uA | 1.5 nA | 1.21 ns |
| ff_hot | 4.47 us | 1.54 us | 3.20 us | 1.27 us | 16.5 dB | 14.5 uA | 12.0 uA | 511 nA | 0.66 ns |
| sf_cold | 4.47 us | 2.30 us | 3.29 us | 1.18 us | 13.7 dB | 11.9 uA | 9.8 uA | 7.9 nA | 0.97 ns |
| fs_hot | 4.47 us | 1.83 us | 3.20 us | 1.27 us | 16.1 dB | 13.4 uA | 11.2 uA | 84 nA | 0.82 ns |

The margin is READY less the later of the two settling times, which is GOUT's at every corner: GOUT settles 0.9 to 1.7 us after RFOUT, because REFG, which carries the coupling cap and the gate side beside its own 2 pF, charges more slowly than REF, and the 45 ns high-pass at GG passes the last of RFOUT's settling after the bypass opens. One fixed count serves every corner, and READY comes 1.09 (ss_cold) to 1.27 us (fs_hot) after both outputs have settled. The SETTLE count is set from the latest of the crossings, where the margin is 0.47 us (below). The gain is that of the LNA into the transconductor, 15.6 dB at tt in the rx_rf bench, above the 15.5 dB into the specification's mixer load. Nearly all of the DVDD current is the clock, so the radio should stop CLK while the LNA sleeps where it can. BIAS_EN falls 0.66 to 1.21 ns after EN, with no clock edge, and the VDD current asleep is that of the sleep bench in the table above. At the sleep entry NW rises to VDD while G still holds its charge, so the weakened PMOS let RFOUT fall to 0.11 V for about 0.2 us before G decays through Rg and RFOUT rises to VDD, and GOUT, which sees RFOUT's steps through the coupling, dips to 0.05 V for about 0.1 us (tt, read from the raw file of `signoff sim signoff/nerveless_lna.toml wakeup --corner tt`, 2026-12-24; RFOUT is within 10 mV of VDD 0.69 us after EN falls). The switches see that swing through Co while the receiver is being put to sleep.

The cases outside CI (`make wakeup-cases`, `doc/wakeup_cases.rst`, runs of 2026-12-24) are: EN dropped for 0.5 us in CHARGE and for 0.2 us in SETTLE before it stays high; DVDD absent with VDD up and EN, RST_N and CLK driven, where the receivers' pull-downs must hold the part asleep; VDD ramping 3 us after EN; and DVDD at 1.14 V against VDD at 1.26 V and the reverse. The EN-toggle case and the four supply cases drive nerveless_rx, the toggle case at the sign-off's reltol of 1e-4 and the supply cases through the wakeup bench at its 1e-3; the DVDD-absent and late-VDD cases still drive nerveless_lna, at 1e-4. With EN dropped in CHARGE and in SETTLE (tt, 342 clock cycles), BIAS_EN falls 0.85 ns after each drop, and READY stays low (0.15 mV) until it rises 4.45 us after the last rise of EN, 1.09 us after RFOUT and GOUT have settled, with 15.5 dB of gain after it. With DVDD absent the part stays asleep: BIAS_EN and FAST_EN stay within 1.1 mV of VSS, and VDD draws 11.5 nA at tt and 368 nA at ff_hot with IBIAS off, as in the sleep bench. With DVDD at one end of its range and VDD at the other (tt both ways, DVDD high at ss_cold and low at ff_hot), READY comes 4.47 us after EN and 1.09 to 1.27 us after both outputs have settled, with 12.2 to 16.5 dB of gain after it. The case with VDD ramping after EN is given below; its row is a listed miss of the record, a case outside the interface rule. The wakeup bench at the nine crossing corners is in `doc/crossings.rst` (below, under Results).

EN may be asserted only while VDD is within its range, and must be dropped before VDD is removed, because nothing in the IP sees VDD and READY cannot tell that the analog part started without its bypass. With VDD ramping in 1 us from 3 us after EN at ss_cold (`make wakeup-cases`), READY still rises 4.46 us after EN, while RFOUT is within 5 mV for good only 13.1 us after EN (9.1 us after the ramp ends), so READY comes 8.6 us early.

An antenna pin shared with the transmitter sees the transmitter while the LNA sleeps. The L-section match steps the port voltage up about six times at G, so the largest available input power at RFIN for which no lv device sees more than 1.5 V across any two terminals (the maximum drain-source voltage in the header of the kit's lv MOS corner models) is lower asleep, where G sits at VSS and the PMOS gates see VDD plus the swing (`make rating`, `doc/rating.csv`, extracted core, G to VDD limits at every corner):

| Corner | Awake | Asleep |
|---|---|---|
| tt | -5.2 dBm | -15.2 dBm |
| ss_cold | -4.8 dBm | -13.5 dBm |
| ff_hot | -5.1 dBm | -16.2 dBm |
| fs_hot | -5.4 dBm | -17.1 dBm |

The radio must keep the transmitter's power at RFIN under -17.1 dBm while the LNA sleeps, or isolate the pin. Well above that figure a negative swing on G also forward-biases the drain junction of the bypass NMOS and turns it on towards REF (-127 mV on REF at 0 dBm asleep, tt, schematic core, a trial run of the rating deck).

### Receiver front end

The current-mode passive mixer that follows the LNA needs an RF current, so the front end nerveless_rx places a transconductor against RFOUT. It is an inverter of 14 of the LNA's own units with its gates at VDD/2, so its output level GOUT follows the NMOS-to-PMOS strength ratio exactly as RFOUT does. Its PMOS bulks sit on NW, so the LNA's replica loop holds GOUT at VDD/2 with no replica or error amplifier of its own. Its gates are biased from a divider of their own (REFG, on VDDG) through 34.6 kohm, never from the LNA's REF, because RFOUT would reach REF through the coupling and the replica would return it against the well path, and the shared loop would oscillate. GG follows REFG in about 45 ns, so the last of RFOUT's settling after the bypass opens reaches GOUT divided and not times A0. The divider's header takes BIAS_OFF, so the transconductor sleeps and wakes with the LNA.

```
          nerveless_rx
RFIN --> lna_match --> lna_coupling --> lna_core --RFOUT--> gm_coupling --GG--> gm_array --GOUT--Co--> OUT --> mixer switches
                            ^ Rg           | NW                 ^ Rgm 34.6 kohm  ^ bulks on NW
           lna_divider --REF+              +--------------------|---------------+
           BIAS_OFF --------------------------> lna_divider --REFG+  (on VDDG)
```

| Port | Function |
|---|---|
| RFIN | 50 ohm RF input |
| OUT | RF current into the mixer's switches, through the 2 pF output capacitor |
| VDD | supply of the LNA's blocks, 1.14 to 1.26 V |
| VDDG | supply of the transconductor on a pin of its own, within 10 mV of VDD at DC |
| VSS, IBIAS, BIAS_EN, FAST_EN | as on nerveless_lna |

NW is set against VDD, so a DC difference between VDD and VDDG moves GOUT, and gout_dc_error is met only with VDDG equal to VDD. It fails with VDDG 10 mV above or below VDD. The front end's benches feed VDD and VDDG from one source, each through its own 0.5 ohm and 1 nH with 10 pF beside each pin, and load OUT with 100 ohm of rppd and 50 fF of cap_cmim to VSS in place of the switches and the baseband amplifier's input. The transconductances are the current in that resistor over half the port's EMF (rx_transconductance) and over the voltage at RFOUT (gm_transconductance). The noise figure is read as that current with the resistor noiseless, because its noise belongs to the mixer. The rows are the project's own and are judged beside the LNA's in `signoff/nerveless_lna.toml`, on the extracted core with the transconductor as a schematic.

Figures from the front end's benches on the extracted core with the transconductor as a schematic, each run with `signoff sim signoff/nerveless_lna.toml BENCH --corner CORNER` at the five corners:

| Figure | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| switch-load current over EMF/2 at 2.44 GHz (rx_rf) | at least 8 mS | 24.0 mS | ss_cold | 10.8 mS |
| switch-load current over V(RFOUT) at 2.44 GHz (rx_rf) | at least 2.5 mS | 4.00 mS | ss_cold | 2.64 mS |
| noise figure at 2.44 GHz, read as the load current (rx_noise) | at most 7 dB | 5.58 dB | ss_cold | 6.95 dB |
| worst S11, 2.400 to 2.4835 GHz (rx_rf) | at most -6 dB | -16.0 dB | ss_cold | -8.7 dB |
| least real part into RFIN, 1 MHz to 40 GHz (rx_rf) | above 0 ohm | 0.64 ohm | ss_cold | 0.56 ohm |
| \|V(GOUT) - VDD/2\|, without mismatch, VDDG equal to VDD (rx_dc) | at most 15 mV | 0.52 mV | sf_cold | 2.16 mV |
| GOUT DC sigma, 30 seeds (rx_dc) | at most 100 mV | 59.0 mV | tt only | |
| bias-loop phase margin with the transconductor on NW (rx_loop) | at least 55 deg | 87 deg | ff_hot | 80 deg |
| RFOUT and GOUT within 5 mV after a 1 us ramp (rx_startup) | at most 20 us | 8.6 us | ss_cold | 12.0 us |
| VDDG power at 1.2 V, 27 C (rx_dc) | at most 450 uW | 420 uW | tt only | |
| VDD and VDDG current asleep, IBIAS off (rx_sleep) | at most 100 nA at tt, 1000 nA at every corner | 14.1 nA | ff_hot | 523 nA |
| BIAS_EN rising to RFOUT and GOUT within 5 mV (rx_wake) | at most 5 us | 3.23 us | ss_cold | 3.28 us |

The least real part of the input impedance falls steadily with frequency and is smallest at the top of the sweep, with no dip anywhere below it. The LNA's gain into the transconductor is 15.6 dB at tt and 12.2 dB at ss_cold from EMF/2 (rx_rf, lna_gain_db), against 15.5 and 11.3 dB into the specification's mixer load, because the 2 kohm resistor of that load is gone. In the wake-up GOUT settles 1.0 to 1.7 us after RFOUT (rx_wake), because REFG, which carries the coupling cap and the gate side beside its own 2 pF, charges more slowly than REF, and RFOUT's fall from VDD to VDD/2 reaches it through the coupling.

The coupling cap is 1.2 pF and not the 2 pF first planned: with 2 pF the chain's noise figure was 7.07 dB at ss_cold, and no unit count met both the noise figure and the transconductance there, because each unit loads the capacitive RFOUT (`doc/notes/rx-noise-figure.md`). The unit count comes from `lna/budget.py` (`make budget`, transconductor at each corner from the array bench's unit figures): 14 units give 2.63 mS at ss_cold, 5 % over the limit, and a fifteenth would put the transconductor at 450 uW at tt. The same budget puts GOUT's DC sigma at 65.6 mV at tt: 53.9 mV from the LNA's replica (common with RFOUT), 35.3 mV from the transconductor's own units, 12.0 mV from the two dividers' ratios and 1.9 mV from the error amplifier. The planted fault `gm_bulk_on_vddg` puts the transconductor's bulks on VDDG, and row gout_dc_error catches it.

Records outside CI, on the extracted core with the transconductor as a schematic. With the loop open and NW held at its tt idle of 0.392 V below VDD (`make rx-loopoff`, `doc/rx_loopoff.csv`), GOUT sits 266 mV above VDD/2 at ss_cold, 58 mV at ff_hot, 447 mV at sf_cold and 401 mV below it at fs_hot, and the loop brings each within 2.2 mV, beside RFOUT, which moves the same way. Over 100 fixed-seed samples of the rx_dc bench (`make rx-mismatch`, `doc/rx_mismatch.csv`), GOUT has a sigma of 63.2 mV at tt, 67.0 mV at sf_cold and 54.6 mV at fs_hot against the 100 mV of gout_sigma, GOUT less RFOUT 61.5, 66.2 and 52.8 mV, and NW spreads 50 to 141 mV below VDD at sf_cold and 551 to 601 mV at fs_hot, inside the well range. At the nine crossings of `runs/crossings.toml` (`make rx-crossings`, `doc/rx_crossings.rst`), 51 of the 54 figures of the rx_rf, rx_noise and rx_dc benches hold. The chain's noise figure misses its 7 dB at three of them: 8.13 dB at ss, 1.14 V and 85 C, where the LNA alone already reads 6.74 dB, 7.38 dB at sf, 1.14 V and 85 C, and 7.08 dB at ss transistors with bcs passives. These are listed misses of the record. The chain's input 1 dB compression point and IIP3 are read from the load current at tt, ss_cold and ff_hot by `make rx-linearity` (`doc/rx_linearity.csv`, runs of 2026-12-24 with the decks as they stand): the input P1dB is -12.95 dBm at tt and -15.77 dBm at ff_hot. Four runs failed and stay in the record as failed, with their causes in `doc/notes/rx-linearity-settling.md`. The compression run at ss_cold failed its settling check at the 0 dBm level, 3.9 dB above where its settled levels put the compression. The two-tone runs failed their IM3 slope at every corner (1.88 to 2.30 against 3), because at the deck's 12.8 ps step the integration error stands about 14 dB over the real product at -50 dBm. A one-level trial with the step halved put the product there in place and read an IIP3 of about -4.5 dBm at tt, a trial figure outside the record. So the chain has no IIP3 in the record.

### Layout and area

![lna_core](doc/lna_core.png)

The core is drawn from the kit's PCells by `layout/core.py`, which places the array (`layout/inverter_array.py`) left of the error amplifier (`layout/erramp.py`) across a 10 um channel for REF and VDD, inside one ptap ring on VSS. Main and replica units alternate symmetrically about the array's centre with a dummy at each end, and every PMOS of the array sits in one n-well on NW with its own ntap row. The amplifier's PMOS sit in a separate n-well on VDD, the input pair is common-centroid (ABBA over BAAB), and the Miller cap, the well cap and the nulling resistor sit beside it. The cell has no DRC error in the kit's KLayout deck and matches its schematic in LVS (`signoff run signoff/lna_core.toml`). The picture is drawn from the GDS by `doc/layout_plot.py`.

| Part | Area | Source |
|---|---|---|
| lna_core, drawn | 7,184 um2 (131.9 um x 54.5 um) | lna_core.area_um2, `signoff run signoff/lna_core.toml` |
| 11.4 nH inductor, Q = 10 | about 106,000 um2 | estimate: the 325 um square around an octagonal spiral of 7 turns, 5 um lines and 2.1 um gaps (modified Wheeler formula) |
| cap_cmim outside the core (C1, Cc, Cdec) | 2,833 um2 of plate | sum of the drawn sizes in the cells |
| rppd divider bodies (2 x 460 um x 1 um) | about 2,000 um2 | estimate: folded at a 2 um pitch with contact heads |
| rhigh bias resistor (92 um x 0.5 um) | about 150 um2 | estimate: folded |
| total | about 118,000 um2 | |

## Use

```
make sim         # make layout and make gates, then every bench of the LNA, its sequencer and the front end at the typical corner in one signoff sim call, SIM_JOBS (default: the core count) at a time, printing its figures
make layout      # build/gds/lna_core.gds from layout/core.py
make test        # pytest, make layout, make gates (with make flow), then signoff run on every configuration in signoff/, then signoff/pending
make crossings   # the wakeup bench with the routed sequencer, then the rf, noise, dcout, loop, startup, sleep and wake benches, at the nine corner crossings, to doc/crossings.rst
make mismatch    # dcout at tt, rf and noise at tt and ss_cold, 300 fixed-seed samples each, dcout at sf_cold and fs_hot, 100 each, beside a wellrange run; make mismatch-record then writes doc/mismatch.csv
make split       # supply current of each branch inside the core, on the schematic core
make sweep       # the model bench over supply and temperature at each process corner, to doc/sweep.csv
make loopoff     # output level and sigma with NW held at a fixed forward bias, to doc/loopoff.csv and doc/mismatch.csv
make junction    # well range, junction current and the parasitic PNP estimate, to doc/junction.csv
make linearity   # input P1dB and IIP3 at tt, ss_cold and ff_hot, to doc/linearity.csv
make psrr        # VDD to RFOUT at 1 MHz and 2.44 GHz, to doc/psrr.csv
make padcap      # shunt capacitance at RFIN that the match absorbs before S11 reaches -6 dB, to doc/padcap.csv
make rating      # the largest input power without overstress, awake and asleep, to doc/rating.csv
make touchstone  # two-port S-parameters of every corner, build/touchstone/*.s2p
make curves      # noise figure from 2.30 to 2.60 GHz at every corner, for make plots
make datasheet   # doc/datasheet.rst from the runs of make test and the records in doc/
make flow        # lna_wake through the kit's stock OpenROAD flow into build/flow
make flow-plot   # doc/lna_wake.png from the routed GDS
make gates       # make flow, then the routed gate netlist on the kit's standard-cell SPICE, build/gates/lna_wake.sp
make wakeup-cases  # the supply and EN cases of the wake-up with the routed sequencer, to doc/wakeup_cases.rst
make wake-cases  # BIAS_EN dropped and raised again during the wake-up at ss_cold, without the sequencer, into build/wake-cases (record: doc/wake_cases.rst)
make budget      # the lna's error budget at tt, and the transconductor's at every corner (array and rx_rf benches)
make rx-loopoff  # GOUT and RFOUT with NW held at its tt idle, at the five corners, to doc/rx_loopoff.csv
make rx-crossings  # rx_dc, rx_rf and rx_noise at the nine crossings, to doc/rx_crossings.rst
make rx-mismatch  # rx_dc at tt, sf_cold and fs_hot, 100 fixed-seed samples each, to doc/rx_mismatch.csv
make rx-linearity  # the chain's input P1dB and IIP3 at tt, ss_cold and ff_hot from the load current, to doc/rx_linearity.csv
make tolerance   # the wakeup bench at its reltol of 1e-3 and at the sign-off's 1e-4, at the five corners, each run timed, into build/tolerance
```

These targets, apart from test, run outside CI. Each record in doc/ names its generator, its command and its date in its first lines, and keeps failed or missed points as rows.

`make sim` exits non-zero while any row is missed at tt, which today is dc_sigma and the stretch row noise_figure_stretch (5.09 dB against 5 dB). On the 8-core machine with no other simulation running, `make sim` in a fresh clone after `make venv` took 15 min 9 s on 2026-12-24. That is over the 12 minutes aimed at. The layout, the flow and the gate netlist took 1 min 21 s, the other benches ran beside the wakeup bench at its start, and the wakeup bench alone took 13 min 47 s at tt. The wakeup bench's 370 clock edges of transistor-level logic set that time, and twelve of its 185 cycles are the longer SETTLE count (`doc/notes/ready-against-gout.md`). `make budget` runs the array bench at tt and prints the shares of the output DC error (`lna/budget.py`), then the transconductor's transconductance, noise share, GOUT sigma, power and unit count at each corner. `make plots` redraws the curves (after `make curves`), the wake-up timing diagram from the wakeup run of `make test`, and the layout picture. `make layout` needs a Python with the klayout module: the venv's (from `requirements.txt`), or another one given as `LAYOUT_PYTHON`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the corners of `signoff/nerveless_lna.limits.toml` and holds each figure to its limit, and it applies five planted faults, each a patch in `tests/faults/` that must fail its row: the lower divider body typed as 406 um (dc_error), the coupling cap typed about 20 fF (gain, a figure of the model), the divider header's gate wired to BIAS_EN in place of BIAS_OFF (sleep_current_tt, on the analog sleep bench), EN taken through the synchroniser as data so that it no longer clears the registers at once (logic_bench), and the transconductor's PMOS bulks on VDDG in place of NW (gout_dc_error). `signoff/lna_core.toml` holds the drawn core's DRC, LVS and extraction, a row on the core alone, and the layout fault. Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, which `make test` prints. Today the one pending row is dc_sigma, out of reach with its three attempt records. A whole `.ci/run` from a fresh clone with an empty HOME took 18 min 44 s on 2026-12-24 on the 8-core machine with no other simulation running. It ended in exit 0, SIGNOFF PASS for lna_core and SIGNOFF OPEN for nerveless_lna with dc_sigma alone open, and five faults of five caught. The venv, then pytest, the layout and the routed flow side by side, took the first 95 s. The two configurations then ran side by side: lna_core took 15 s, and nerveless_lna 1029 s, of which 1008 s were the spec phase and 20 s the faults. The wakeup bench's five corners set the spec phase (868 to 933 s each, all five at once beside the other benches). Every other bench finishes within a few minutes. The header fault now runs the analog sleep bench.

## Measurement code and packages

The RF figures come from `lna/post.py`, run as each bench's post step on the raw file that its deck writes. `lna/raw.py` reads ngspice raw files, `lna/rf.py` computes gain, S11 (with scikit-rf), noise figure and tone fits, and `lna/worst.py` picks a worst corner. `lna/model.py` is the model, `lna/sweep.py` collects its sweep, `lna/mismatch.py` and `lna/bias.py` collect the bias records, `lna/linearity.py` fits the tone transients, `lna/rfchar.py` collects the supply-rejection and pad-capacitance runs, `lna/rating.py` collects the input power rating, `lna/touchstone.py` writes the S-parameters, and `lna/gates.py` turns the routed sequencer into SPICE. The sequencer's benches are SystemVerilog in `rtl/tb/`, run by Icarus, and its timing is read by OpenROAD scripts in `flow/`. The Python packages are numpy, scipy, scikit-rf, matplotlib, klayout and pytest, pinned in `requirements.txt` and installed into `.venv` by `make venv`. spicelib was evaluated for raw files and is not used, because on ngspice 45 output it reads a truncated trailing plot without an error.

## Documents

`doc/datasheet.rst` is the IP's datasheet, generated by `doc/datasheet.py` (`make datasheet`). `doc/design_review.rst` keeps the review findings with their fixes and the runs that cover them. `doc/crossings.rst` is the generated record of the corner crossings, `doc/wakeup_cases.rst` that of the wake-up cases with the routed sequencer, and `doc/wake_cases.rst` that of the analog wake-up cases with BIAS_EN dropped and raised again. `doc/rx_crossings.rst`, `doc/rx_mismatch.csv`, `doc/rx_loopoff.csv` and `doc/rx_linearity.csv` are the front end's records outside CI. `doc/notes/` holds a note on each design failure met so far, and one on the drawn core and its extraction.
