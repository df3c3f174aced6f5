# Drawn core

lna_core is drawn by `layout/core.py` from two block modules, `layout/inverter_array.py` and `layout/erramp.py`, with the kit's PCells. The array sits on the left and the error amplifier on the right of a 10 um channel that carries REF and VDD between them. One ptap ring on VSS surrounds both. The cell is 131.9 um by 54.5 um (7,184 um2, `signoff run signoff/lna_core.toml`), passes the kit's KLayout DRC deck with no error, and matches its schematic in LVS.

The power-down devices are placed in the space that the ring already enclosed, so the cell size did not change. The two enable receivers sit above the array at the left edge. The fast receiver is placed below a shared VDD tap row and the bias receiver is mirrored above it, and each has its own ptap row tied to the left side of the ring. The tap row is level with the channel's VDD line and about 9 um above the NW tap row. The bypass gate xbn/xbp is placed in the channel at the end of the G bus, just below REF. Its PMOS has a small well of its own on VDD, tapped from a VDD line down the channel and kept 3 um from the array's NW well. In the amplifier, xsi sits at the right end of the IBIAS gate line. xsx and xsc are placed in an extension of the amplifier's VDD well, between the x track to the Miller cap and the CTRL column. fast_on and fast_off reach the bypass gate on Metal3 and Metal2, and BIAS_OFF and bias_on cross the amplifier on Metal4.

## Ports

| Port | Metal | Place |
|---|---|---|
| G | Metal1 | left edge of the array |
| REF, NW | Metal1 | right edge of the array |
| RFOUT, OUTR | Metal3 | right edge of the array |
| VDD | Metal2 | array supply rail |
| VSS | Metal1 | array ground rail |
| SENSE, CTRL, IBIAS | Metal3 | left edge of the amplifier |
| BIAS_EN, FAST_EN | Metal2 | left edge, at the receivers |
| BIAS_OFF | Metal4 | left edge, below the receivers |

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| pSD.b between the mirror and second-stage PMOS | two pmos PCells placed 0.6 um apart leave their implant edges 0.24 um apart, under the 0.31 um minimum | the gap is filled with a pSD rectangle |
| Cw's top plate left open in LVS | the cmim PCell insets its TopMetal1 plate by 0.4 um at 26 um but lets it overhang by 0.02 um at 36.5 um, so a connection placed from the MIM outline missed the smaller cap's plate | the plate box is read from the PCell instance |
| spacing between the two n-well ties | the ntap1 PCell also draws nBuLay around the tap, which brings NBL.c (3.2 um between nBuLay of different nets) and NBL.d (2.2 um to an n-well of another net) | the NW tap row and the amplifier's VDD tap are more than 14 um apart across the channel |
| M2.d at the substrate ring | 2 x 1 via stacks leave a Metal2 island under the 0.144 um2 minimum | 2 x 2 stacks |
| M1.b notch at the receiver's EN via | a 1 x 1 via stack's Metal1 pad (0.29 um) on the pull-down's 0.16 um drain strip stopped 0.165 um below the EN bar | the EN strip is 0.3 um wide from the via up to the bar |
| sources of xsx and xsc open in LVS | the ntap1 PCell ends its Metal1 0.19 um inside a 30.8 um tap, so a VDD bar drawn from the tap's end left a 0.04 um gap | the bar overlaps the tap's Metal1 by 0.16 um |
| pSD.b between xsx and xsc | as for the mirror and second stage, the pmos PCells' pSD edges end 0.16 um apart | a pSD rectangle fills the gap |

## Extraction against the schematic estimates

Magic's capacitance-only extraction gives 13.5 fF of wiring on G (the schematic carried 8 fF inside the array), 8.7 fF on RFOUT, 28 fF on the amplifier's first-stage output x (estimated at 4 fF), 19 fF on nz and 21 fF on CTRL (net totals of the netlist extracted by `signoff run signoff/lna_core.toml`). G to RFOUT, the wiring part of the Miller capacitance, is 1.5 fF. The G bus extension and the bypass gate's wiring added 1.5 fF to G. Of the 13.5 fF, 2.4 fF is to REF and 5.9 fF to VSS. The n-well to substrate junction is not extracted, so the top level carries 15 fF on NW for the drawn well of about 150 um2.

The bench figures in this paragraph were taken before the power-down devices were drawn, when G carried 12.0 fF of wiring. No row broke. The gate side seen at the core's G port is 91.2 fF at tt (array bench, c_gate_ff, extracted core), against 89.6 fF for the schematic core, and with the coupling plate and the 4 fF gate feed it stays near 101 fF. The match needed no retune: on the extracted core the worst in-band S11 is -8.97 dB at ss_cold and -8.92 dB at ff_hot (rf bench), so the tuning is still centred between the cap extremes. The loop margin at tt is 86.0 degrees on the extracted core and 85.5 degrees on the schematic core (loop bench).
