* nerveless_lna: 2.4 GHz inverter LNA with replica well bias

.include lna_match.sp
.include lna_coupling.sp
.include lna_core.sp
.include lna_divider.sp

* estimated loads outside the extracted core, wires at about 0.1 fF/um
.subckt lna_wires G REF RFOUT NW VSS

* route to the mixer, about 150 um
xw1 RFOUT VSS cparasitic c=15f

* gate feed from the coupling cap beside the core, and REF from the divider, about 40 um each
xw2 G VSS cparasitic c=4f
xw3 REF VSS cparasitic c=4f

* junction of the drawn well to the substrate, which extraction leaves out and the kit does not
* model: 147 um2 at about 0.08 fF/um2 and 74 um of edge at about 0.04 fF/um
xw4 NW VSS cparasitic c=15f
.ends lna_wires

.subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS BIAS_EN FAST_EN
xmatch RFIN M VSS lna_match
xcoupling M G REF VSS lna_coupling
xcore G REF RFOUT OUTR OUTR NW NW IBIAS BIAS_EN FAST_EN BIAS_OFF VDD VSS lna_core
xwires G REF RFOUT NW VSS lna_wires
xdivider VDD REF BIAS_OFF VSS lna_divider
.ends nerveless_lna
