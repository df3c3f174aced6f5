# Output DC sigma, attempt 3: L = 0.3 um, the shipped sizing

## Sizing

Both devices of the unit finger pair at L = 0.3 um (NMOS 0.72 um, PMOS 1.84 um in two fingers), eight main units (200 uA) and six replica units (150 uA), interleaved with end dummies in one n-well, with the transistor error amplifier, the 31 fF gate shunt and, since the power-down, the receivers, switches and G to REF bypass in the drawn core. This is the design that meets every other row of the specification at every corner.

## Runs and figures

| Netlist | Samples | Sigma | Run |
|---|---|---|---|
| extracted core with the power-down | 30 | 62.9 mV | `signoff run signoff/nerveless_lna.toml` (row dc_sigma), 2026-12-23 |
| extracted core with the power-down | 300 | 68.2 mV | `make mismatch`, recorded by `make mismatch-record` in `doc/mismatch.csv`, 2026-12-23 |
| extracted core before the power-down | 30 | 75.0 mV | the sign-off run of the design before the power-down, 2026-12-23, not rerun |
| extracted core before the power-down | 300 | 75.6 mV | `make mismatch` on that design, 2026-12-23, not rerun |
| first schematic, no gate shunt | 30 | 66.8 mV | trial run of the first whole circuit, not rerun |

The same seeds give different draws whenever the netlist gains or loses devices, because the draws are taken in netlist order, so the figures scatter by more than the 4 % standard error of a 300-sample sigma. The error budget (`make budget`) predicts 71 mV, and every figure lies between 63 and 76 mV.

## Why it was left

It misses the 40 mV limit by a wide margin, and no change of the replica within the 500 uW power limit can close it: the main stage alone contributes A0 times its own offset, 47 mV, because the current density is fixed by VGS = VDD/2 (`doc/notes/dc-sigma.md`). The sizing stays, because it holds every other row, the well range and the loop margin over the corners and their crossings.
