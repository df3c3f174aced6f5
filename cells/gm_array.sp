* gm_array: the mixer's transconductor, an inverter of the lna's own unit on the lna's well

.include lna_unit.sp

.subckt gm_array GG GOUT NW VDD VSS

* 14 units, 344 uA and about 4.5 mS of gmn + gmp at tt; 2.5 mS from IN at ss_cold needs 14
* once Cc against the gate side and Co against the switch load are counted (lna/budget.py)
* every pmos bulk on the lna's NW, so the lna's replica loop holds GOUT at VDD/2 as it holds RFOUT
xd1 NW VSS lna_dummy
xg1 GG GOUT NW VDD VSS lna_unit
xg2 GG GOUT NW VDD VSS lna_unit
xg3 GG GOUT NW VDD VSS lna_unit
xg4 GG GOUT NW VDD VSS lna_unit
xg5 GG GOUT NW VDD VSS lna_unit
xg6 GG GOUT NW VDD VSS lna_unit
xg7 GG GOUT NW VDD VSS lna_unit
xg8 GG GOUT NW VDD VSS lna_unit
xg9 GG GOUT NW VDD VSS lna_unit
xg10 GG GOUT NW VDD VSS lna_unit
xg11 GG GOUT NW VDD VSS lna_unit
xg12 GG GOUT NW VDD VSS lna_unit
xg13 GG GOUT NW VDD VSS lna_unit
xg14 GG GOUT NW VDD VSS lna_unit
xd2 NW VSS lna_dummy

.ends gm_array
