* The cells of bench wellrange
* lna_core, extracted by Magic
.subckt lna_core G REF RFOUT OUTR SENSE CTRL NW IBIAS VDD VSS
X0 RFOUT G VSS VSS sg13_lv_nmos ad=0.2448p pd=2.12u as=0.2448p ps=2.12u w=0.72u l=0.3u pre_layout=0
X1 VDD G RFOUT NW sg13_lv_pmos ad=0.3128p pd=2.52u as=0.1748p ps=1.3u w=0.92u l=0.3u pre_layout=0
X2 RFOUT G VDD NW sg13_lv_pmos ad=0.1748p pd=1.3u as=0.3128p ps=2.52u w=0.92u l=0.3u pre_layout=0
X3 OUTR REF VDD NW sg13_lv_pmos ad=0.1748p pd=1.3u
+ as=0.5p ps=3u w=0.92u l=0.3u pre_layout=0
X4 NW NW NW NW sg13_lv_pmos ad=0.1748p pd=1.3u as=23.5496p ps=93.44u w=0.92u l=0.3u pre_layout=0
X5 CTRL xerramp_x VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
.ends
.subckt lna_other VDD NW
X0 VDD VDD VDD NW sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=2u l=2u pre_layout=0
.ends
