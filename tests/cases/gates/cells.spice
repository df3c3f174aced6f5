* stand-ins for three kit cells, with the kit's pin order and made-up bodies

.subckt sg13g2_inv_1 Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
xn1 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xn2 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xp2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
xq Q D CLK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xqn Q_N Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xr Q RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends

.subckt sg13g2_antennanp A VDD VSS
xd1 VSS A dantenna l=780n w=780n
.ends
