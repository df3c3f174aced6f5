* lna_divider: VDD/2 reference for both gates and the error amplifier

.subckt lna_divider VDD REF VSS

* 2 x 120 kohm, 5 uA at 1.2 V; long bodies keep the ratio sigma under 0.1 %
xrt VDD REF VSS rppd w=1u l=460u
xrb REF VSS VSS rppd w=1u l=460u

* decoupling: 60 kohm source into 2 pF, 0.12 us
xcd REF VSS cap_cmim w=36.5u l=36.5u

xw1 REF VSS cparasitic c=16f
.ends lna_divider
