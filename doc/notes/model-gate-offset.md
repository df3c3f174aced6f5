# Model DC error and the gate current

The first run of the model bench on the extracted core (`signoff sim signoff/nerveless_lna.toml model`, all five corners) predicted the output DC error from the budget's systematic parts alone, the replica-to-main, error-amplifier and divider errors. It matched the dcout bench at tt, ss_cold and sf_cold within 0.2 mV and fell short at the hot corners:

| Corner | Budget parts | dcout bench |
|---|---|---|
| ff_hot | 1.14 mV | 2.07 mV |
| fs_hot | 0.48 mV | 1.31 mV |

## Cause

The budget bench (benches/array.sp) drives G from REF through a 0 V source, so it never sees the gate bias resistor. In the circuit the DC current into G (gate leakage of the main stage and the gate shunt) flows through Rg and leaves G below REF. The dcout bench shows -0.042 mV at ff_hot, and the main stage's gain of 22 turns that into +0.93 mV at the output, which is exactly the missing part. At 85 C the leakage is largest, so only the hot corners showed it.

## Fix

The budget bench now prints the DC current into G (i_gate), the passives bench measures Rg at 1 kHz, and the model adds A0 x i_gate x Rg to the budget's parts. The model and the dcout bench then agree within 0.04 mV at every corner (2.072 mV against 2.071 mV at ff_hot, 1.277 mV against 1.310 mV at fs_hot).

The same run measured Rg as 298 kohm at tt, 396 kohm at ss_cold and 195 kohm at ff_hot. The coupling cell's comment had given 270 kohm and a start-up time constant of 0.57 us. It now gives 298 kohm and 0.63 us, which is still well inside the 1.5 us share of the start-up budget.
