* lna_divider: VDD/2 reference for both gates and the error amplifier

.subckt lna_divider VDD REF BIAS_OFF VSS

* 2 x 120 kohm, 5 uA at 1.2 V; long bodies keep the ratio sigma under 0.1 %
xrt top REF VSS rppd w=1u l=460u
xrb REF VSS VSS rppd w=1u l=460u

* header, off in power-down so REF and the gates fall to VSS; 201 ohm at ss_cold (switches run
* of runs/bias.toml), under the 0.1 % of the ratio that moves REF by 0.6 mV
xhd top BIAS_OFF VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4

* decoupling: 60 kohm source into 2 pF, 0.12 us
xcd REF VSS cap_cmim w=36.5u l=36.5u

xw1 REF VSS cparasitic c=16f
.ends lna_divider
