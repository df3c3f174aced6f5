* lna_receiver: enable line from the sequencer, regenerated on VDD in both polarities

.subckt lna_receiver EN OFF ON VDD VSS

* pull-down, so an unpowered or floating line reads as power-down; long and narrow, at most
* 2.4 uA from a driven line (ff_hot, switches run of runs/bias.toml)
xpd EN VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* two inverters on VDD: every switch gate sees full VDD whatever the sequencer's supply is;
* near-minimum, as they drive a few switch gates and the header (an estimated 15 fF) on a microsecond
* sequence, with the pmos twice as wide to put the trip point near mid-supply
xn1 OFF EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 OFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xn2 ON OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 ON OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_receiver
