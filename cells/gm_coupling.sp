* gm_coupling: AC coupling from RFOUT to the transconductor's gates, gate bias from REFG

.subckt gm_coupling IN GG REFG VSS

* 1.2 pF against about 110 fF of gate side: a smaller cap loads RFOUT less through the gate side
* and its plate, so the lna's gain into the transconductor rises faster than the division costs
* (chain noise figure 7.07 dB at ss_cold with 2 pF, 6.95 dB with 1.2 pF, doc/notes/rx-noise-figure.md)
* bottom plate on IN, the low-impedance side
xcc GG IN cap_cmim w=28.3u l=28.3u

* 35 kohm at tt: about 45 ns with Cc and the gate side, so GG follows REFG quickly and the
* last of RFOUT's settling after the bypass opens reaches GOUT divided, not times A0
* a slow high-pass here made GOUT settle 2 to 3 us after RFOUT
xrg GG REFG VSS rhigh w=0.5u l=10.6u

* plate loads, as in lna_coupling
xw1 IN VSS cparasitic c=8f
xw2 GG VSS cparasitic c=6f
xw3 REFG VSS cparasitic c=2f
.ends gm_coupling
