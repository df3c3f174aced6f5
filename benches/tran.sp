* tran: power-up, then a 2.44 GHz tone at -40 dBm available

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

* supply and bench bias ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)

* sequencer lines, awake from power-up: BIAS_EN rises with the logic supply and FAST_EN stays
* low, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 1u {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* 50 ohm port; -40 dBm available is 6.325 mV peak of EMF
* the tone starts at 16 us, after the bias has settled
.param ftone=2.44e9 ttone=16u
vemf emf 0 sin(0 6.325m {ftone} {ttone} 0 0)
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* step marks: edges every 1/32 period while the tone runs, so the
* power-up keeps its long steps and the tone is still resolved
vmark mark 0 pulse(0 1 {ttone} 1p 1p {0.5/(16*ftone)} {1/(16*ftone)} 480)
rmark mark 0 1k

.control
save v(rfout) v(emf)
tran 20n 16.0125u 0 20n
write tran.raw v(rfout) v(emf)
* fit window: 10 cycles after the tone starts, then 20 cycles
echo "t_start = 16.0041e-6" > tran.txt
echo "t_stop = 16.0123e-6" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt
.endc
.end
