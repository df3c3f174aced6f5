* lna_array: main inverter and its replica, separate instances of one unit finger pair

* unit finger pair, 25 uA at VGS = VSG = 0.6 V
* L = 0.3 um for both devices: the trip point then drifts least over the skewed corners,
* so the well range covers sf_cold and fs_hot (0.13 um needed about 1 V of well range)
* pmos width puts the well 0.40 V below VDD at tt, 0.10 V at sf_cold and 0.58 V at fs_hot
.subckt lna_unit G OUT NW VDD VSS
xn OUT G VSS VSS sg13_lv_nmos w=0.72u l=0.3u ng=1
xp OUT G VDD NW sg13_lv_pmos w=1.84u l=0.3u ng=2
.ends lna_unit

* end dummies, every terminal tied off; pmos at NW so no junction is forward biased
.subckt lna_dummy NW VSS
xn VSS VSS VSS VSS sg13_lv_nmos w=0.72u l=0.3u ng=1
xp NW NW NW NW sg13_lv_pmos w=1.84u l=0.3u ng=2
.ends lna_dummy

.subckt lna_array G REF OUT OUTR NW VDD VSS

xd1 NW VSS lna_dummy
* main 8 units (200 uA), replica 6 units (150 uA), interleaved in the order of the row
xm1 G OUT NW VDD VSS lna_unit
xm2 G OUT NW VDD VSS lna_unit
xr1 REF OUTR NW VDD VSS lna_unit
xm3 G OUT NW VDD VSS lna_unit
xr2 REF OUTR NW VDD VSS lna_unit
xm4 G OUT NW VDD VSS lna_unit
xr3 REF OUTR NW VDD VSS lna_unit
xr4 REF OUTR NW VDD VSS lna_unit
xm5 G OUT NW VDD VSS lna_unit
xr5 REF OUTR NW VDD VSS lna_unit
xm6 G OUT NW VDD VSS lna_unit
xr6 REF OUTR NW VDD VSS lna_unit
xm7 G OUT NW VDD VSS lna_unit
xm8 G OUT NW VDD VSS lna_unit
xd2 NW VSS lna_dummy

.ends lna_array
