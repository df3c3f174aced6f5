# Output DC sigma

## Failure

The fixed-seed mismatch run of the dcout bench (30 samples, tt) gives an output DC sigma of 62.9 mV on the extracted core with the power-down, against the 40 mV limit, and 75.0 mV on the extracted core before it. The same 30 seeds read 66.8 mV on the first schematic, 58.4 mV after the gate shunt was added to lna_coupling and 65.7 mV on the schematic core after the shunt moved into lna_core, because each change of the netlist reorders the random draws. The runs of the dcout bench at tt, each named by its command (the 300-sample ones one simulation at a time, 2026-12-23), read:

| Netlist | Samples | Sigma | Command |
|---|---|---|---|
| extracted core before the power-down | 30 | 75.0 mV | `signoff sim signoff/nerveless_lna.toml dcout --corner tt` |
| extracted core before the power-down | 300 | 75.6 mV | `make mismatch` (5 min 22 s) |
| schematic core before the power-down | 300 | 67.5 mV | `signoff sim signoff/nerveless_lna.toml dcout --corner tt --samples 300 --schematic -j 1` (3 min 45 s) |
| extracted core with the power-down | 30 | 62.9 mV | `signoff run signoff/nerveless_lna.toml` |
| extracted core with the power-down | 300 | 68.2 mV | `make mismatch` |

A 300-sample sigma is uncertain by about 4 %, so the two 300-sample figures lie about three standard errors apart. Magic extracts each two-finger PMOS unit as two one-finger devices, each with its own draw, but by the kit's mismatch formula (threshold and current factor scaled by one over the root of the device area, W and L deviations absolute) that split leaves the threshold and current-factor terms unchanged and moves the W and L terms by under 2 mV, so it does not account for the difference. The row is judged on the extracted figure.

The error budget (`make budget`, from the array bench at tt) predicts 71.3 mV and splits it as follows:

| Share | Sigma |
|---|---|
| replica group, A0 x its input offset | 53.9 mV |
| main group, A0 x its input offset | 46.7 mV |
| replica to main, both groups | 71.3 mV |
| of which threshold voltage | 69.5 mV |
| of which current factor | 13.4 mV |
| of which W and L deviations | 6.9 mV and 4.8 mV |
| error amplifier offset | 1.9 mV |
| divider ratio (estimate) | 0.3 mV |

## Cause

The gates sit at VDD/2, so the current density of each device is fixed by the kit and the chosen L. The threshold term at the output is then A0·A_VT/sqrt(WL), which falls only as one over the square root of the current. With A0 = 28, the main stage alone (200 uA) contributes 47 mV, so no replica size can bring the total under 40 mV. The budget finds no replica count within the 500 uW limit; the best is 66 mV with eight replica units.

## Attempts

| Attempt | Sizing | Sigma | Why it was left |
|---|---|---|---|
| 1 | L = 0.13 um for both devices, 8 main and 6 replica units, ideal loop | 45 mV | over the limit, and the well range needed 0.97 V over the corners |
| 2 | NMOS at 0.75 um, PMOS at 0.13 um, 16 and 14 units, ideal loop | 35 mV with the well 0.11 V below VDD, 45 mV at 0.21 V | ff_hot and sf_cold needed the well above VDD |
| 3 | L = 0.3 um for both devices, 8 and 6 units, whole circuit | 66.8 mV, then 58.4 mV with the gate shunt | every other row is met at every corner |

The replica stays at six units (150 uA). Eight units, the best within the power limit, gain 5 mV and leave no power margin (about 499 uW by the power sum of the budget).

The attempts are recorded one a file, with their sizing, runs and figures: `dc-sigma-attempt-1.md`, `dc-sigma-attempt-2.md` and `dc-sigma-attempt-3.md`. The row stays on the pending list as out of reach. Its best figure on the shipped design, the extracted core with the power-down, is 62.9 mV over the 30 seeds of the sign-off run and 68.2 mV over 300 (`make mismatch`). Meeting it in this architecture needs about three times the inverter current, or a main stage whose DC gain does not multiply its own offset.
