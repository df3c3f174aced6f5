# nerveless-lna

nerveless-lna is a 2.4 GHz low-noise amplifier for the receiver of a BLE-class radio on IHP SG13G2. A complementary inverter of sg13_lv devices amplifies the signal from a 50 ohm port through an L-section match. Its output DC level is held at VDD/2 by replica bias: a scaled replica of the inverter shares the PMOS n-well (NW) of the main stage, and an error amplifier drives that well so that the replica output sits at VDD/2. The well idles forward-biased about 0.4 V below VDD, so the loop can strengthen or weaken the PMOS. Nothing but the mixer touches the RF output. The technique follows "Replica-Based Automatic Bias Circuit for a Low-Voltage LNA" (Ceolin and Severo), sections II and III, moved from 0.4 V to a 1.2 V rail.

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

## Ports

| Port | Function |
|---|---|
| RFIN | 50 ohm RF input |
| RFOUT | RF output to the mixer, DC level VDD/2 |
| VDD | 1.14 to 1.26 V supply |
| VSS | ground |
| IBIAS | 1 uA bias current, sourced from VDD into an NMOS diode |

## Blocks

| Cell | Contents |
|---|---|
| lna_match | 256 fF series cap_cmim, 11.4 nH shunt inductor as a lumped L with 17.5 ohm of loss (Q = 10 at 2.44 GHz); schematic |
| lna_coupling | 2 pF cap_cmim from M to the gates, rhigh of 298 kohm at tt from the gates to REF; schematic |
| lna_array | 8 main and 6 replica instances of one unit finger pair (NMOS 0.72/0.3 um, PMOS 1.84/0.3 um), interleaved, with end dummies, PMOS bulks on NW |
| lna_erramp | 5T OTA (NMOS pair of four units a side, PMOS mirror, 1 uA tail from IBIAS), PMOS common-source stage into a 10 uA sink, 2 pF Miller cap with a 12 kohm rppd nulling resistor, 1 pF well decoupling to VDD |
| lna_core | lna_array, the 31 fF NMOS gate shunt on G and lna_erramp, drawn as one cell by `layout/core.py`; ports G REF RFOUT OUTR SENSE CTRL NW IBIAS VDD VSS |
| lna_divider | two 120 kohm rppd resistors and a 2 pF decoupling cap_cmim; schematic |
| nerveless_lna | top level: OUTR joined to SENSE and CTRL to NW, with the estimated loads of the wires outside the core |

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside it. The unit finger pair of the array is repeated as separate instances because ngspice can drop `m=` on a subcircuit, and copies made with `m` share one mismatch draw. OUTR and SENSE, and CTRL and NW, are separate ports of the core, so that a bench can break the loop or read the well current at the join.

## Results

Every figure below is from the extracted core with the match, coupling and divider as schematics. The core is extracted by Magic (capacitance only) from the GDS that `make layout` builds, and the top level carries estimates of the wires outside it (15 fF route to the mixer, 4 fF gate feed, 4 fF REF feed) and of the well's junction to the substrate (15 fF), which extraction leaves out. Each figure comes from the bench named in its row, run by `signoff run signoff/nerveless_lna.toml` (`make test`) at the five corners of the specification.

| Figure | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| transient gain of a -40 dBm tone after power-up (tran) | at least 8 dB | 15.5 dB | ss_cold | 11.3 dB |
| gain at 2.44 GHz from EMF/2 (rf) | at least 8 dB | 15.5 dB | ss_cold | 11.4 dB |
| noise figure at 2.44 GHz (noise) | at most 7 dB | 5.08 dB | ff_hot | 5.83 dB |
| worst S11, 2.400 to 2.4835 GHz (rf) | at most -6 dB | -16.6 dB | ff_hot | -8.9 dB |
| supply power at 1.2 V, 27 C (power) | at most 500 uW | 439 uW | tt only | |
| abs(Vout - VDD/2), no mismatch (dcout) | at most 15 mV | 1.3 mV | sf_cold | 2.4 mV |
| output DC sigma, 30 seeds (dcout) | at most 40 mV | 75.0 mV, missed | tt only | |
| bias-loop phase margin (loop) | at least 55 deg | 86 deg | ff_hot | 80 deg |
| settling within 5 mV after a 1 us ramp (startup) | at most 20 us | 7.2 us | ss_cold | 10.0 us |
| loop margin at the deep end of the well range (wellrange) | at least 55 deg | | fs_hot only | 86 deg |
| loop margin at the shallow end of the well range (wellrange) | at least 55 deg | | sf_cold only | 90 deg |

Of the stretch figures at tt, the S11 of -16.6 dB (at most -10 dB) is met and the noise figure of 5.08 dB (at most 5 dB) is missed. The stretch rows gate nothing. The output DC sigma is out of reach in this sizing (`doc/notes/dc-sigma.md`): over 300 samples (`make mismatch`) it reads 75.6 mV. The loaded Q of the match is 3.75 at tt and 3.84 at ss_cold (rf bench, match_q). The gate side seen at the core's G port is 91 fF at tt (array bench, c_gate_ff), main stage with its Miller part and the gate shunt. The core alone holds its output within 1.0 mV of VDD/2 at tt (row core_dc_error of `signoff/lna_core.toml`). The model and its agreement row are not built yet; `signoff/pending` lists them with their reasons.

At the crossings of the corners (`make crossings`, `doc/crossings.rst`), every figure of the rf, noise, dcout, loop and startup benches holds on the extracted core; the closest is an S11 of -7.2 dB at ss transistors with bcs passives.

The power bench reads 366 uA from the supply at tt: 360 uA into the core, 5.1 uA into the divider, 1 uA of IBIAS, and 0.08 nA of n-well junction current through the CTRL to NW join (extracted core). Inside the core, `make split` (a `--schematic` run of the schematic core) gives 198 uA of main stage, 148 uA of replica and 13.8 uA of error amplifier. The unit finger pair shows a channel noise factor of 0.84 (NMOS) and 1.55 (PMOS, well 0.4 V forward-biased) at 1 GHz, from the gamma bench at tt on lone kit devices. The kit's poly resistors make noise in `.noise`: a lone 2 kohm rppd reads 4kTR at 1 GHz, and a lone rhigh of about 300 kohm reads about 4kTR at 1 kHz and less at 1 GHz, where its own body capacitance shunts it (checked by hand runs, not by a bench).

### Well control range

The loop holds the replica at VDD/2 by moving the well below VDD. The usable range runs from the shallow end, where the loop still has 20 dB of DC gain with the well near VDD (the second stage cannot pull NW fully to VDD), to the deep end, where the p+ to n-well junctions take a quarter of the 10 uA sink. Figures from the wellrange bench on the extracted core; the forward bias is VDD - NW.

| Corner | Idle forward bias | Idle junction current | Shallow end | Deep end | Margin, shallow / deep |
|---|---|---|---|---|---|
| tt | 0.395 V | 0.08 nA | 0.104 V | 0.744 V | 95 / 98 deg |
| sf_cold | 0.096 V | below 1 pA | 0.045 V | 0.786 V | 90 / 113 deg |
| fs_hot, 85 C | 0.577 V | 505 nA | 0.142 V | 0.632 V | 95 / 86 deg |
| ff_hot, 85 C | 0.376 V | 6.0 nA | 0.106 V | 0.631 V | 94 / 92 deg |

At 85 C the deepest forward bias in operation is the idle point at fs_hot, 0.577 V with 505 nA of junction current, 55 mV short of the deep end. The parasitic vertical PNP of a forward-biased PMOS is not in the kit's MOS model, so its current is not in these figures.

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
make sim        # the whole LNA at the typical corner, every bench, printing its figures
make layout     # build/gds/lna_core.gds from layout/core.py
make test       # pytest, make layout, then signoff run on every configuration in signoff/, then signoff/pending
make crossings  # the benches at the corner crossings, written to doc/crossings.rst
make mismatch   # dcout at tt with 300 fixed-seed samples
make split      # supply current of each branch inside the core, on the schematic core
```

`make sim` exits non-zero while any row is missed at tt, which today is dc_sigma. `make budget` runs the array bench at tt and prints the shares of the output DC error (`lna/budget.py`). `make plots` redraws the curves and the layout picture. `make layout` needs a Python with the klayout module: the venv's (from `requirements.txt`), or another one given as `LAYOUT_PYTHON`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the corners of `signoff/nerveless_lna.limits.toml` and holds each figure to its limit. `signoff/lna_core.toml` holds the drawn core's DRC, LVS and extraction, a row on the core alone, and the layout fault. Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, which `make test` prints.

## Measurement code and packages

The RF figures come from `lna/post.py`, run as each bench's post step on the raw file that its deck writes. `lna/raw.py` reads ngspice raw files, `lna/rf.py` computes gain, S11 (with scikit-rf), noise figure and tone fits, and `lna/worst.py` picks a worst corner. The Python packages are numpy, scipy, scikit-rf, matplotlib, klayout and pytest, pinned in `requirements.txt` and installed into `.venv` by `make venv`. spicelib was evaluated for raw files and is not used, because on ngspice 45 output it reads a truncated trailing plot without an error.

## Documents

`doc/design_review.rst` keeps the review findings with their fixes and the runs that cover them. `doc/crossings.rst` is the generated record of the corner crossings. `doc/notes/` holds a note on each design failure met so far, and one on the drawn core and its extraction.
