# Output DC sigma, attempt 2: long NMOS, twice the units

## Sizing

NMOS at L = 0.75 um and PMOS at L = 0.13 um, 16 main units and 14 replica units, with the error amplifier as an ideal high-gain loop driving the shared well.

## Run and figure

The sigma of the output DC level over 30 fixed-seed samples at tt was 35 mV with the well idling 0.11 V below VDD, and 45 mV with the well at 0.21 V below VDD. The figures come from trial runs of the sizing study, made with a deck that was not kept in the project, and they were not rerun. The sizing is not the shipped one, so no current bench reproduces it.

## Why it was left

It met the limit only where the well idles close to VDD, and there the loop has no room left: at ff_hot and sf_cold the replica needed the well above VDD, which the loop cannot drive, so the output DC level was not held at those corners.
