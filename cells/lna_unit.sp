* lna_unit: the unit finger pair of every inverter array, and its end dummy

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
