* nerveless_lna: 2.4 GHz inverter LNA with replica well bias

.include lna_match.sp
.include lna_coupling.sp
.include lna_core.sp
.include lna_divider.sp

* estimated wires outside the core: the route to the mixer, the gate feed from the
* coupling cap and the REF feed from the divider
* the drawn well's junction to the substrate is not extracted: about 150 um2 and 75 um
* of edge, taken as 15 fF
.subckt lna_wires G REF RFOUT NW VSS
xw1 RFOUT VSS cparasitic c=15f
xw2 G VSS cparasitic c=4f
xw3 REF VSS cparasitic c=4f
xw4 NW VSS cparasitic c=15f
.ends lna_wires

.subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS
xmatch RFIN M VSS lna_match
xcoupling M G REF VSS lna_coupling
xcore G REF RFOUT OUTR OUTR NW NW IBIAS VDD VSS lna_core
xwires G REF RFOUT NW VSS lna_wires
xdivider VDD REF VSS lna_divider
.ends nerveless_lna
