* rx_p1db: one 2.44 GHz tone into the front end stepped from -30 to +2 dBm, for the chain's
* input compression point read as the current in the switch load

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* the transient starts from the operating point, which is the settled state (a quiet 4 us
* transient from it moved GOUT, RFOUT and NW by under 0.1 uV at tt and ss_cold), so no power-up
* is run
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

* 3000 periods (1.23 us) a level: 2960 settling, then 40 fitted
* a level change moves the mean of RFOUT, which reaches GG through Cc and GOUT times A0, and
* GG and REFG take about 1 us to return (GOUT 460 mV high at the start of a -20 dBm tone at
* ss_cold); with the lna deck's 20 periods of settling the compression point read 6 dB low at
* tt, and with 1220 the gain at ss_cold still moved by 0.13 dB over the last half of a level
.param f1=2.44e9
.param start=-30 step=2 levels=17 dwell={3000/f1}

* 50 ohm port, levels in dBm available, emf = 2*sqrt(0.1*10^(p/10))
* every level change falls on a zero of the tone, so the emf stays continuous
bemf emf 0 v = 2*sqrt(0.1*pow(10, (start + step*min(floor(time/dwell), levels-1))/10)) * sin(2*pi*f1*time)
rport emf rfin 50

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

* trapezoidal steps of 12.8 ps (32 a period), which read every level within 0.01 dB of 6.4 ps
* the control section cannot read .param values, so the stop time (20901.6 ns) and rx_p1db.txt
* repeat the schedule above
.control
option method=trap
save i(vload) v(emf)
tran 12.8p 20901.7n 0 12.8p
write rx_p1db.raw i(vload) v(emf)
echo "f1 = 2.44e9" > rx_p1db.txt
echo "levels = 17" >> rx_p1db.txt
echo "dwell_periods = 3000" >> rx_p1db.txt
echo "fit_periods = 40" >> rx_p1db.txt
.endc
.end
