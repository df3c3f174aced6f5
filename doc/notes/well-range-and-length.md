# Well range at the skewed corners

## Failure

With both inverter devices at L = 0.13 um, the bias loop could not hold the replica output at VDD/2 at sf_cold or fs_hot. The required n-well forward bias was found with an ideal loop around one inverter at each locked corner, the PMOS width set for 0.15 V of forward bias at tt:

| Corner | Forward bias needed |
|---|---|
| tt | 0.15 V |
| sf_cold | -0.39 V (the well would have to sit above VDD) |
| fs_hot | 0.58 V |
| ss_cold | 0.13 V |
| ff_hot | 0.22 V |

The span of 0.97 V is more than the well can give. The well cannot rise above VDD, and at 85 C the junction current of the array reaches a quarter of the sink current near 0.55 V of forward bias.

## Cause

The body effect is weak (gmb/gm of 0.15 to 0.19), so a few hundred mV of well bias moves the trip point by only tens of mV. The short NMOS sits in its reverse short-channel region and the two devices drift apart with temperature and supply, so the skewed corners need a larger correction than the well can make. A long NMOS with a short PMOS (0.75 um and 0.13 um) helped the mismatch but failed ff_hot, where the PMOS was too strong even with the well at VDD.

## Fix

Both devices are at L = 0.3 um. The same sweep then needs 0.03 V at sf_cold, 0.49 V at fs_hot, 0.27 V at ss_cold and ff_hot, and 0.32 V at tt, with 2.12 um of PMOS a unit against 0.72 um of NMOS. The cost is a higher inverter gain A0 (28 against 17), which multiplies the replica-to-main mismatch (see the DC sigma note).

## Second failure

With that PMOS width the first full sign-off run missed dc_error at sf_cold (36.7 mV), and the loop bench found no crossover there. The sweep had placed the well only 30 mV below VDD there, so the second-stage PMOS had almost no drain voltage left and the loop gain collapsed.

## Second fix

The PMOS is 1.84 um a unit, which moves every corner about 0.08 V deeper, and the sink of the second stage is 10 uA, so the deep end (a quarter of the sink current in the junctions) also moves deeper. The dcout bench now finds the well 0.10 V below VDD at sf_cold, 0.40 V at tt and 0.58 V at fs_hot, with dc_error of 2.3 mV at sf_cold and at most 1.2 mV elsewhere. The later gate shunt (see the gate-side note) raised these to 2.4 mV at sf_cold and 2.0 mV at ff_hot.

## Range on the drawn core

The wellrange bench (extracted core) puts the deep end at 0.632 V of forward bias at fs_hot and the shallow end, where the loop keeps 20 dB of DC gain, at 0.045 V at sf_cold. The idle points sit 55 mV and 51 mV inside those ends, so the skewed corners use almost the whole range. Mismatch moves the well further: 30 fixed-seed samples of the dcout bench (`signoff sim signoff/nerveless_lna.toml dcout --corner CORNER --samples 30`, run by hand, not in CI) keep it between 0.542 V and 0.599 V of forward bias at fs_hot, inside the deep end, and between 0.041 V and 0.135 V at sf_cold, where one sample lies 4 mV past the 20 dB point and its replica error rises to 8.7 mV against at most 4.4 mV at fs_hot. The loop holds in every sample, but a wider range would need a deeper sink or a stronger second stage at the shallow end.
