# Output DC sigma, attempt 1: minimum length

## Sizing

Both devices of the unit finger pair at L = 0.13 um, eight main units and six replica units, the replica sharing the main stage's n-well. The error amplifier was an ideal high-gain loop that drove the well, so the figure holds the inverters' own mismatch and no amplifier offset.

## Run and figure

The sigma of the output DC level over 30 fixed-seed samples at tt was 45 mV (limit 40 mV). The figure comes from a trial run of the first sizing study, made with a deck that was not kept in the project, and it was not rerun. The sizing is not the shipped one, so no current bench reproduces it.

## Why it was left

It missed the limit, and the well control range that the loop needed over the five corners was 0.97 V, more than the forward bias that the p+ to n-well junctions allow before they take a quarter of the 10 uA sink. Minimum length gives the trip point the largest drift over the skewed corners (`doc/notes/well-range-and-length.md`).
