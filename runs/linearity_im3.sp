* linearity_im3: two tones 10 MHz apart at three levels, for IIP3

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

* 350 ns a level: 150 ns settling, then a 200 ns window that holds whole periods of every tone
* and product; at -40 dBm the IM3 bins sit 75 dB below the tones and still carry the tail of
* a level change 100 ns after it
.param f1=2.44e9 f2=2.45e9
.param start=-40 step=5 levels=3 dwell=350n

* 50 ohm port, levels in dBm available from each tone, emf = 2*sqrt(0.1*10^(p/10))
* every level change falls on a zero of both tones, so the emf stays continuous
bemf emf 0 v = 2*sqrt(0.1*pow(10, (start + step*min(floor(time/dwell), levels-1))/10)) * (sin(2*pi*f1*time) + sin(2*pi*f2*time))
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* fixed trapezoidal steps of 12.8 ps; a step that varied with the two-tone envelope would put
* numerical sidebands on the IM3 frequencies
* the control section cannot read .param values, so the stop time (1050 ns) and im3.txt
* repeat the schedule above
.control
option method=trap
save v(rfout) v(emf)
tran 12.8p 1050.1n 0 12.8p
write im3.raw v(rfout) v(emf)
echo "f1 = 2.44e9" > im3.txt
echo "f2 = 2.45e9" >> im3.txt
echo "levels = 3" >> im3.txt
echo "dwell = 350e-9" >> im3.txt
echo "window = 200e-9" >> im3.txt
.endc
.end
