* nerveless_lna: 2.4 GHz inverter LNA with replica well bias

.include lna_match.sp
.include lna_coupling.sp
.include lna_array.sp
.include lna_erramp.sp
.include lna_divider.sp

.subckt nerveless_lna RFIN RFOUT VDD VSS IBIAS
xmatch RFIN M VSS lna_match
xcoupling M G REF VSS lna_coupling
xarray G REF RFOUT OUTR NW VDD VSS lna_array
xerramp REF OUTR NW IBIAS VDD VSS lna_erramp
xdivider VDD REF VSS lna_divider
.ends nerveless_lna
