* loopoff_idle: forward bias of the well at the closed-loop operating point

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

vdd vdd 0 {vdd}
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
op
let nw_forward_bias_v = v(vdd) - v(xdut.nw)
let vout_off_mv = (v(rfout) - v(vdd)/2)*1e3
print nw_forward_bias_v vout_off_mv
.endc
.end
