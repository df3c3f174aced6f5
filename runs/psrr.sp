* psrr: gain from VDD to RFOUT at 1 MHz and 2.44 GHz, port quiet

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

* the small signal rides on the supply, and IBIAS is sourced from VDD as in the benches
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
set appendwrite
op
ac lin 1 1e6 1e6
write psrr.raw v(rfout) v(vdd)
ac lin 1 2.44e9 2.44e9
write psrr.raw v(rfout) v(vdd)
.endc
.end
