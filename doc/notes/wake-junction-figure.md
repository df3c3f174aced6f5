# Junction figure of the wake bench

## Failure

The wake bench printed as `junction_max_ua` the peak of the whole current through the CTRL to NW join while the part woke. The row `wake_junction` holds the junction's forward current to a quarter of the sink, but the join also carries the well's charging current. BIAS_EN dropped and raised again at ss_cold drives the join to 4.3 uA (dropped for 0.5 us in CHARGE) and 5.2 uA (dropped for 0.2 us after the bypass opens), over the 2.5 uA limit, while the well is never deeper than in the first wake-up and the junctions carry under 1 nA (`make wake-cases`, build/wake-cases).

## Cause

The peaks come when BIAS_EN falls, as the power-down switch pulls CTRL to VDD and charges the well back up. A transient cannot tell that current from the junction's, because the well capacitance and the junctions share the join.

## Fix

The bench keeps the join peak as `join_max_ua` and reads `junction_max_ua` from a DC sweep after the transient, awake, at the deepest forward bias that the wake-up reached, with the drain junctions added as a bound for the moments when the outputs are still high. The method and the figures at the five corners are in the wake-up junction record (doc/wake_cases.rst). The design is unchanged.
