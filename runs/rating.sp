* rating: terminal voltages of the lv MOS devices under a 2.44 GHz tone at RFIN, awake or asleep

.include cells/nerveless_lna.sp

* nerveless_lna built from its blocks, so that every top-level net can be saved
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr outr nw nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider

* pin_dbm and asleep (0 or 1) come from --at; asleep drops BIAS_EN and switches IBIAS off, FAST_EN
* stays low in both states
vdd vdd 0 {vdd}
ibias vdd ibias {1u - 1u*asleep}

* sequencer lines, each through a logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd - dvdd*asleep}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* 50 ohm port, pin_dbm available, emf = 2*sqrt(0.1*10^(p/10)), from a zero of the tone
.param ftone=2.44e9
bemf emf 0 v = 2*sqrt(0.1*pow(10, {pin_dbm}/10)) * sin(2*pi*ftone*time)
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* the tone starts from the operating point of the state, which agrees within 0.1 mV on g, ref, rfout,
* outr and nw with where the power-up of the tran bench and the power-down of the sleep bench settle
* (hand runs at tt and ff_hot)
* trapezoidal steps of 6.4 ps (64 a period) as in linearity_p1db; of the 60 periods run, the last 20
* are kept in rating.raw; a 1 us tone at tt moves the largest terminal voltage by under 10 mV at
* -4 dBm awake and -14 dBm asleep (hand run), while far above the rating G's mean rises over the
* 0.63 us of Rg and Cc asleep, so these 25 ns read high there
* the control section cannot read .param values, so rating.txt repeats the schedule
.control
option method=trap
save v(g) v(ref) v(rfout) v(outr) v(nw) v(vdd) v(rfin) v(emf)
tran 6.4p 24.6n 16.3n 6.4p
write rating.raw v(g) v(ref) v(rfout) v(outr) v(nw) v(vdd) v(rfin) v(emf)
echo "f0 = 2.44e9" > rating.txt
echo "t_start = 16.393e-9" >> rating.txt
echo "t_stop = 24.59e-9" >> rating.txt
.endc
.end
