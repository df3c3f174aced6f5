# nerveless-lna

nerveless-lna is a 2.4 GHz low-noise amplifier for the receiver of a BLE-class radio on IHP SG13G2. A complementary inverter of sg13_lv devices amplifies the signal from a 50 ohm port through an L-section match. Its output DC level is held at VDD/2 by replica bias: a scaled replica of the inverter shares the PMOS n-well (NW) of the main stage, and an error amplifier drives that well so that the replica output sits at VDD/2. The well idles forward-biased about 0.4 V below VDD, so the loop can strengthen or weaken the PMOS. Nothing but the mixer touches the RF output. The technique follows "Replica-Based Automatic Bias Circuit for a Low-Voltage LNA" (Ceolin and Severo), sections II and III, moved from 0.4 V to a 1.2 V rail.

```
             lna_match      lna_coupling              lna_array
RFIN --C1--+-- M --Cc--+-- G ------------ main inverter (8 units) ---- RFOUT --> mixer
           L, Q = 10   Rg (rhigh)                  | NW, shared well
           |           |                           |
          VSS          |               replica inverter (6 units) -- OUTR
                       |                  ^                            |
VDD --Rtop--+-- REF ---+------------------+                            |
 lna_divider| Cdec     +---- REF --> lna_erramp: 5T OTA + Miller CS <--+ SENSE
VSS --Rbot--+                                  |  ^ IBIAS, 1 uA
                                               +--> CTRL = NW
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
| lna_match | 256 fF series cap_cmim, 11.4 nH shunt inductor as a lumped L with 17.5 ohm of loss (Q = 10 at 2.44 GHz); kept outside the drawn core |
| lna_coupling | 2 pF cap_cmim from M to the gates, 31 fF NMOS gate shunt, 270 kohm rhigh from the gates to REF |
| lna_array | 8 main and 6 replica instances of one unit finger pair (NMOS 0.72/0.3 um, PMOS 1.84/0.3 um), interleaved, with end dummies, PMOS bulks on NW |
| lna_erramp | 5T OTA (NMOS pair, PMOS mirror, 1 uA tail from IBIAS), PMOS common-source stage into a 10 uA sink, 2 pF Miller cap with a 12 kohm rppd nulling resistor, 1 pF well decoupling to VDD |
| lna_divider | two 120 kohm rppd resistors and a 2 pF decoupling cap_cmim |
| nerveless_lna | top level, CTRL = NW and SENSE = OUTR |

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside it. The unit finger pair of the array is repeated as separate instances because ngspice can drop `m=` on a subcircuit, and copies made with `m` share one mismatch draw.

## Results

Every figure below is from the schematic (kit devices with their computed junction areas and estimated wire loads; no block is drawn yet). The corner figures are from `signoff run signoff/nerveless_lna.toml` (run by `make test`), the budget shares from `make budget`.

| Figure | Limit | tt | Worst corner | Worst |
|---|---|---|---|---|
| transient gain of a -40 dBm tone after power-up (tran) | at least 8 dB | 15.8 dB | ss_cold | 11.7 dB |
| gain at 2.44 GHz from EMF/2 (rf) | at least 8 dB | 15.8 dB | ss_cold | 11.7 dB |
| noise figure at 2.44 GHz (noise) | at most 7 dB | 5.10 dB | ff_hot | 5.83 dB |
| worst S11, 2.400 to 2.4835 GHz (rf) | at most -6 dB | -15.6 dB | ss_cold | -8.8 dB |
| supply power at 1.2 V, 27 C (power) | at most 500 uW | 439 uW | tt only | |
| abs(Vout - VDD/2), no mismatch (dcout) | at most 15 mV | 1.2 mV | sf_cold | 2.4 mV |
| output DC sigma, 30 seeds (dcout) | at most 40 mV | 58.4 mV, missed | tt only | |
| bias-loop phase margin (loop) | at least 55 deg | 84 deg | ff_hot | 78 deg |
| settling within 5 mV after a 1 us ramp (startup) | at most 20 us | 7.2 us | ss_cold | 10.0 us |

Of the stretch figures at tt, the S11 of -15.6 dB (at most -10 dB) is met and the noise figure of 5.10 dB (at most 5 dB) is missed, both on the schematic. The stretch rows gate nothing. The loaded Q of the match is 3.7 at tt and 3.8 at ss_cold (rf bench, match_q), and the gate side holds 104 fF: 67 fF of main stage with its Miller part (array bench at tt), the 31 fF NMOS shunt and 6 fF of wire. The output DC sigma is out of reach in this sizing (`doc/notes/dc-sigma.md`). The model, its agreement row and the layout are not built yet. `signoff/pending` lists each of them with its reason.

The power bench splits the 366 uA supply current at tt into 198 uA of main stage, 148 uA of replica, 13.8 uA of error amplifier, 1 uA of IBIAS, 5.1 uA of divider and 0.06 nA of n-well junction current. The unit finger pair shows a channel noise factor of 0.84 (NMOS) and 1.55 (PMOS, well 0.4 V forward-biased) at 1 GHz, from the gamma bench at tt. The kit's poly resistors make noise in `.noise`: a lone 2 kohm rppd reads 4kTR at 1 GHz, and a lone 270 kohm rhigh reads about 4kTR at 1 kHz and less at 1 GHz, where its own body capacitance shunts it (checked by hand runs, not by a bench).

![Gain and S11 over the corners](doc/rf_corners.png)

The curves are drawn by `make plots` (doc/plots.py) from the rf runs of `make test`, on the schematic.

## Use

```
make sim     # the whole LNA at the typical corner, every bench, printing its figures
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make sim` exits non-zero while any row is missed at tt, which today is dc_sigma. `make budget` runs the array bench at tt and prints the shares of the output DC error (`lna/budget.py`). `make plots` redraws the curves above.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the corners of `signoff/nerveless_lna.limits.toml` and holds each figure to its limit. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, which `make test` prints.

## Measurement code and packages

The RF figures come from `lna/post.py`, run as each bench's post step on the raw file that its deck writes. `lna/raw.py` reads ngspice raw files, `lna/rf.py` computes gain, S11 (with scikit-rf), noise figure and tone fits, and `lna/worst.py` picks a worst corner. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, pinned in `requirements.txt` and installed into `.venv` by `make venv`. spicelib was evaluated for raw files and is not used, because on ngspice 45 output it reads a truncated trailing plot without an error.

## Documents

`doc/design_review.rst` keeps the review findings with their fixes and the runs that cover them. `doc/notes/` holds a note on each design failure met so far.
