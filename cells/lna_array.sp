* lna_array: main inverter and its replica, separate instances of one unit finger pair

.include lna_unit.sp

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
