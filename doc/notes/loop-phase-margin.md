# Bias-loop phase margin

## Failure

The first error amplifier had a 384 fF Miller capacitor. The loop bench (double injection at the sense input, tt) gave a crossover at 11.5 MHz and a phase margin of 38 degrees, against the 55 degree limit.

## Cause

The crossover is gm1·k/Cm, where k is the gain from the well to the replica output, (gmb/gds) of the replica. With A0 near 28, k is about 6, so the small capacitor put the crossover close to the well pole (gm6 over about 1.3 pF of well decoupling, junctions and the gate of the second stage, near 25 MHz).

## Fix

Cm is 2 pF (36.5 um square cap_cmim), with the 40 kohm rppd nulling resistor kept above 2/gm6. The tt loop bench now gives 65 dB of DC loop gain, a 9 MHz crossover and 95 degrees of phase margin.
