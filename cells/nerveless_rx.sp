* nerveless_rx: receiver front end, the lna with the mixer's transconductor against RFOUT

.include lna_match.sp
.include lna_coupling.sp
.include lna_core.sp
.include lna_divider.sp
.include nerveless_gm.sp

* estimated loads of the wires, at about 0.1 fF/um
.subckt rx_wires G REF RFOUT NW NWG VSS

* the lna's gate feed and REF, about 40 um each, and its drawn well's junction, as in lna_wires
xw1 G VSS cparasitic c=4f
xw2 REF VSS cparasitic c=4f
xw3 NW VSS cparasitic c=15f

* RFOUT to the transconductor placed against the core, about 40 um
xw4 RFOUT VSS cparasitic c=4f

* NW from the core to gm_array, about 60 um, then the array's well junction to the substrate,
* the same 16 unit sites as lna_array (15 fF); the route's resistance carries no dc
rnw NW NWG 5
xw5 NWG VSS cparasitic c=6f
xw6 NWG VSS cparasitic c=15f
.ends rx_wires

.subckt nerveless_rx RFIN OUT VDD VDDG VSS IBIAS BIAS_EN FAST_EN
xmatch RFIN M VSS lna_match
xcoupling M G REF VSS lna_coupling
xcore G REF RFOUT OUTR OUTR NW NW IBIAS BIAS_EN FAST_EN BIAS_OFF VDD VSS lna_core
xdivider VDD REF BIAS_OFF VSS lna_divider
xwires G REF RFOUT NW NWG VSS rx_wires

* rails from the pins past the core to the transconductor, about 60 um of 10 um top metal each;
* every 0.1 mV between the two grounds moves GOUT by about 3 mV (A0 = 28)
rvddg VDDG vddg_gm 0.1
rvss VSS vss_gm 0.1
xgm RFOUT OUT NWG BIAS_OFF vddg_gm vss_gm nerveless_gm
.ends nerveless_rx
