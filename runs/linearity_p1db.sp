* linearity_p1db: one 2.44 GHz tone stepped from -44 to -2 dBm, for the input compression point

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

* the transient starts from the operating point, which is the state the tran bench's
* power-up settles to (rfout, nw and g agree within 0.1 mV at 16 us), so no power-up is run
vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* 60 periods a level: 20 settling, then 40 fitted
.param f1=2.44e9
.param start=-44 step=2 levels=22 dwell={60/f1}

* 50 ohm port, levels in dBm available, emf = 2*sqrt(0.1*10^(p/10))
* every level change falls on a zero of the tone, so the emf stays continuous
bemf emf 0 v = 2*sqrt(0.1*pow(10, (start + step*min(floor(time/dwell), levels-1))/10)) * sin(2*pi*f1*time)
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* trapezoidal steps of 6.4 ps (64 a period): gear at 32 steps a period reads the gain
* 0.17 dB low, trap at 64 within 0.005 dB of a 0.4 ps reference
* the control section cannot read .param values, so the stop time (541.0 ns) and p1db.txt
* repeat the schedule above
.control
option method=trap
save v(rfout) v(emf)
tran 6.4p 541.1n 0 6.4p
write p1db.raw v(rfout) v(emf)
echo "f1 = 2.44e9" > p1db.txt
echo "levels = 22" >> p1db.txt
echo "dwell_periods = 60" >> p1db.txt
echo "fit_periods = 40" >> p1db.txt
.endc
.end
