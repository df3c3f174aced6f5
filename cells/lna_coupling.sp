* lna_coupling: AC coupling from the match to the tied gates, gate bias from REF

.subckt lna_coupling M G REF VSS

* coupling cap, 2 pF, large against the 104 fF gate side so the divider loses 0.4 dB
* bottom plate on M, where its plate load joins the tank
xcc G M cap_cmim w=36.5u l=36.5u

* gate shunt, 31 fF of nmos in inversion at VDD/2: with the 67 fF of the main stage (miller
* part included) and the wire the gate side is 104 fF; mos, so that it does not follow the cap corner
xcg VSS G VSS VSS sg13_lv_nmos w=9u l=0.3u ng=5

* gate bias, 270 kohm: Rg*(Cc + C_G) = 0.57 us, well inside the 1.5 us start-up share
xrg G REF VSS rhigh w=0.5u l=92u

* plate loads: bottom plate to substrate about 0.006 fF/um2 plus fringe
xw1 M VSS cparasitic c=14f
xw2 G VSS cparasitic c=6f
xw3 REF VSS cparasitic c=2f
.ends lna_coupling
