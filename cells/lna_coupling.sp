* lna_coupling: AC coupling from the match to the tied gates, gate bias from REF

.subckt lna_coupling M G REF VSS

* coupling cap, 2 pF, large against the 100 fF gate side so the divider loses 0.4 dB
* bottom plate on M, where its plate load joins the tank
xcc G M cap_cmim w=36.5u l=36.5u

* gate bias, 298 kohm at tt (passives bench, 1 kHz; 396 kohm at ss_cold): Rg*(Cc + C_G) = 0.63 us,
* well inside the 1.5 us start-up share
xrg G REF VSS rhigh w=0.5u l=92u

* plate loads: bottom plate to substrate about 0.006 fF/um2 plus fringe
xw1 M VSS cparasitic c=14f
xw2 G VSS cparasitic c=6f
xw3 REF VSS cparasitic c=2f
.ends lna_coupling
