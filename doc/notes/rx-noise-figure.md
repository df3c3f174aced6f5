# Front-end noise figure at ss_cold

## Failure

With the first sizing of the transconductor (14 lna_units, Cc of 2 pF with its bottom plate on RFOUT, Rgm of 20.4 kohm), the rx_noise bench read 7.07 dB at ss_cold on the extracted core, against the 7 dB limit. The other corners read 5.63 dB (tt) to 6.21 dB (sf_cold). The transconductance from RFOUT was 2.73 mS at ss_cold (rx_rf bench), inside its 2.5 mS limit.

Split by source from the noise contributions of that run, the chain's noise factor of 5.10 holds 1.00 of the source, 1.73 of the transconductor's units (PMOS channel 1.01, NMOS 0.59), 1.72 of the lna core, 0.60 of the match inductor's loss and 0.04 of Rgm. Ideal supplies instead of the bond wires (7.05 dB), NW and the transconductor's well shunted to VDD by 100 pF (7.08 dB) and an exact 100 ohm load (7.07 dB) left it where it was, so neither the supply, the shared well nor the load's corner explains it.

## Unit count

The unit count does not help, because each unit loads RFOUT, which is mostly capacitive at 2.44 GHz, so the lna's gain into the transconductor falls as its transconductance grows (ss_cold, rx_noise and rx_rf benches, Cc of 2 pF):

| Units | Noise figure | Transconductance from RFOUT |
|---|---|---|
| 10 | 7.00 dB | 1.99 mS |
| 12 | 7.03 dB | 2.36 mS |
| 14 | 7.07 dB | 2.73 mS |
| 16 | 7.12 dB | 3.08 mS |
| 18 | 7.18 dB | 3.43 mS |

No count meets both rows.

## Cause and fix

The coupling cap sets how much of the gate side reaches RFOUT. A smaller Cc puts less of the gate side and less bottom-plate capacitance on RFOUT, so the lna's gain into the transconductor rises, while the input division costs less than that gain returns. At ss_cold, with 14 units:

| Cc | Bottom plate | Rgm | Noise figure | Transconductance | LNA gain into the Gm |
|---|---|---|---|---|---|
| 4 pF | GG | 20.4 kohm | 7.35 dB | not run | not run |
| 2 pF | RFOUT | 20.4 kohm | 7.07 dB | 2.73 mS | 11.67 dB |
| 2 pF | GG | 20.4 kohm | 7.06 dB | 2.71 mS | 11.76 dB |
| 1.5 pF | GG | 20.4 kohm | 6.99 dB | 2.67 mS | 12.10 dB |
| 1.2 pF | RFOUT | 20.4 kohm | 6.96 dB | 2.65 mS | 12.24 dB |
| 1.2 pF | RFOUT | 34.6 kohm | 6.95 dB | 2.64 mS | 12.23 dB |
| 1 pF | GG | 20.4 kohm | 6.94 dB | 2.59 mS | 12.48 dB |

Cc is now 1.2 pF with its bottom plate on RFOUT, and Rgm 34.6 kohm, which keeps GG's time constant at about 45 ns with the smaller cap and halves Rgm's noise. The margin is 0.05 dB on the noise figure and 6 % on the transconductance at ss_cold. A fifteenth unit would put the transconductor at 450 uW at tt, the power limit itself. The ss, 1.14 V, 85 C crossing, which the lna alone already holds at 6.74 dB, is outside the corners of the rows and is recorded in `doc/rx_crossings.rst`.
