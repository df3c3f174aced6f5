# Drawn core

lna_core is drawn by `layout/core.py` from two block modules, `layout/inverter_array.py` and `layout/erramp.py`, with the kit's PCells. The array sits on the left and the error amplifier on the right of a 10 um channel that carries REF and VDD between them. One ptap ring on VSS surrounds both. The cell is 131.9 um by 54.5 um (7,184 um2, `signoff run signoff/lna_core.toml`), passes the kit's KLayout DRC deck with no error, and matches its schematic in LVS.

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| pSD.b between the mirror and second-stage PMOS | two pmos PCells placed 0.6 um apart leave their implant edges 0.24 um apart, under the 0.31 um minimum | the gap is filled with a pSD rectangle |
| Cw's top plate left open in LVS | the cmim PCell insets its TopMetal1 plate by 0.4 um at 26 um but lets it overhang by 0.02 um at 36.5 um, so a connection placed from the MIM outline missed the smaller cap's plate | the plate box is read from the PCell instance |
| spacing between the two n-well ties | the ntap1 PCell also draws nBuLay around the tap, which brings NBL.c (3.2 um between nBuLay of different nets) and NBL.d (2.2 um to an n-well of another net) | the NW tap row and the amplifier's VDD tap are more than 14 um apart across the channel |
| M2.d at the substrate ring | 2 x 1 via stacks leave a Metal2 island under the 0.144 um2 minimum | 2 x 2 stacks |

## Extraction against the schematic estimates

Magic's capacitance-only extraction gives 12.0 fF of wiring on G (the schematic carried 8 fF inside the array), 8.6 fF on RFOUT, 27 fF on the amplifier's first-stage output x (estimated at 4 fF), 19 fF on nz and 20 fF on CTRL (net totals of the netlist extracted by `signoff run signoff/lna_core.toml`). G to RFOUT, the wiring part of the Miller capacitance, is 1.4 fF. The n-well to substrate junction is not extracted, so the top level carries 15 fF on NW for the drawn well of about 150 um2.

No row broke. The gate side seen at the core's G port is 91.2 fF at tt (array bench, c_gate_ff, extracted core), against 89.6 fF for the schematic core, and with the coupling plate and the 4 fF gate feed it stays near 101 fF. The match needed no retune: on the extracted core the worst in-band S11 is -8.97 dB at ss_cold and -8.92 dB at ff_hot (rf bench), so the tuning is still centred between the cap extremes. The loop margin at tt is 86.0 degrees on the extracted core and 85.5 degrees on the schematic core (loop bench).
