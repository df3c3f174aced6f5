# Gate-side capacitance

## Failure

The first cut met S11 at every corner, but the gate side held only 73 fF: 67 fF of main stage with its Miller part (array bench at tt, c_gate_ff) and 6 fF of wire, against the 100 fF that the match needs at the cap extremes. A 33 fF cap_cmim shunt at the gate brought it to 100 fF, but the worst S11 over the corners went from -8.6 dB to -8.1 dB, because that cap follows the cap corner together with the match caps.

## Fix

The shunt is an NMOS held in inversion by the gate bias (9 um by 0.3 um, 31 fF at 0.6 V), which does not follow the cap corner. The match is retuned to 11.4 nH, and the worst S11 is -8.8 dB (ss_cold) with -9.4 dB at ff_hot. The loaded Q is 3.7 at tt and 3.8 at ss_cold.

The cost is 0.2 dB of noise figure and 0.3 dB of gain at tt: 5.10 dB and 15.8 dB, against 4.87 dB and 16.1 dB without the shunt. The noise figure stretch row (at most 5 dB at tt) is missed by 0.1 dB. Its gate leakage through the bias resistor (298 kohm at tt, 195 kohm at ff_hot) also raises dc_error at ff_hot from 1.0 mV to 2.0 mV.
