* noise: noise figure at 2.44 GHz, noiseless port resistor, referred to 290 K

.include cells/nerveless_lna.sp
.options sparse

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* the port resistor is noiseless, so the corner temperature never enters the source noise
vemf emf 0 dc 0 ac 1
rport emf rfin 50 noisy=0

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
op
ac lin 3 2.43e9 2.45e9
noise v(rfout) vemf lin 3 2.43e9 2.45e9
setplot ac1
write noise.raw v(rfout) v(emf)
set appendwrite
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
