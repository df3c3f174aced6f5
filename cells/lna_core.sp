* lna_core: the drawn core, array with its gate shunt and the error amplifier

.include lna_array.sp
.include lna_erramp.sp

.subckt lna_core G REF RFOUT OUTR SENSE CTRL NW IBIAS VDD VSS

xarray G REF RFOUT OUTR NW VDD VSS lna_array

* gate shunt, 31 fF of nmos in inversion at VDD/2, so that the gate side reaches the 100 fF that
* holds the match's loaded q at the cap corners: 91 fF at G with the main stage and its miller
* part (array bench, extracted, tt), about 101 fF with the coupling plate and the gate feed;
* mos, so that it does not follow the cap corner
xcg VSS G VSS VSS sg13_lv_nmos w=9u l=0.3u ng=5

* OUTR and SENSE, CTRL and NW are joined one level up, so a probe can break or read them
xerramp REF SENSE CTRL IBIAS VDD VSS lna_erramp
.ends lna_core
