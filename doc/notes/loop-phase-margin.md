# Bias-loop phase margin

## First failure

The first error amplifier had a 384 fF Miller capacitor and a 40 kohm nulling resistor. The loop bench (double injection at the sense input, tt) gave a crossover at 11.5 MHz and a phase margin of 38 degrees, against the 55 degree limit.

## Cause and first fix

The crossover is gm1·k/Cm, where k is the gain from the well to the replica output, gmb/gds of the replica, about 6 at A0 = 28. The small capacitor put the crossover near the well pole (gm6 over about 1.3 pF of well decoupling, junctions and the gate of the second stage). A 2 pF Miller capacitor gave 95 degrees at tt.

## Second failure

After the second stage went to 10 uA and the well idle moved deeper, the margin fell to 48.7 degrees at ss_cold and 57.5 degrees at tt, with the crossover at 16 MHz. A 4 pF Miller capacitor did not move the crossover.

## Cause and second fix

The nulling resistor was too large. Its zero, at about 1/(Rz·Cm), sat near 1 MHz, far below the crossover, and above it the loop gain stopped falling, so the crossover was set by the later poles and not by Cm. Rz is now 12 kohm of rppd, still at least 2/gm6 at the lowest second-stage current, with Cm = 2 pF. The loop bench gives a crossover near 3 MHz and 78 to 89 degrees of margin over the five corners.
