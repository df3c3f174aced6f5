* rx_im3: two tones 10 MHz apart into the front end at three levels, for the chain's IIP3 read
* as the current in the switch load

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* the transient starts from the operating point, as in rx_p1db
vsupply supply 0 {vdd}
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* 600 ns a level: 400 ns settling, then a 200 ns window that holds whole periods of every tone
* and product
.param f1=2.44e9 f2=2.45e9
.param start=-50 step=5 levels=3 dwell=600n

* 50 ohm port, levels in dBm available from each tone, emf = 2*sqrt(0.1*10^(p/10))
* every level change falls on a zero of both tones, so the emf stays continuous
bemf emf 0 v = 2*sqrt(0.1*pow(10, (start + step*min(floor(time/dwell), levels-1))/10)) * (sin(2*pi*f1*time) + sin(2*pi*f2*time))
rport emf rfin 50

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

* fixed trapezoidal steps of 12.8 ps; a step that varied with the two-tone envelope would put
* numerical sidebands on the IM3 frequencies
* the products sit 80 dB under the tones, under the sign-off's reltol of 1e-4 and near vntol at
* RFOUT, so the tolerances are tightened here: with the defaults the IIP3 at ss_cold read 4 dB
* high at -50 dBm and drifted by 1 dB within a level
* the control section cannot read .param values, so the stop time (1800 ns) and rx_im3.txt
* repeat the schedule above
.control
option method=trap reltol=1e-6 vntol=1e-9
save i(vload) v(emf)
tran 12.8p 1800.1n 0 12.8p
write rx_im3.raw i(vload) v(emf)
echo "f1 = 2.44e9" > rx_im3.txt
echo "f2 = 2.45e9" >> rx_im3.txt
echo "levels = 3" >> rx_im3.txt
echo "dwell = 600e-9" >> rx_im3.txt
echo "window = 200e-9" >> rx_im3.txt
.endc
.end
