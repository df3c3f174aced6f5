* wakeup: the routed sequencer wakes nerveless_lna from EN, then a tone after READY

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* both supplies are ideal sources; in trial runs with 0.5 ohm and 1 nH from the source and 10 pF beside
* each pin, or with the DVDD pair damped or left out, ngspice stopped with a timestep too small on RFIN
* at some clock edge after EN, and the undamped DVDD pair rang at 1.6 GHz after every clock edge
vvdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* RST_N is low from time zero, because the flops have no defined state at the operating point
* the clock runs from just before RST_N rises until the end of the awake window (178 cycles) and
* then stops, because each cycle of the transistor-level logic costs seconds of simulation; in ON
* the registers hold without edges, so the tone and the final level are taken with the clock stopped
.param fclk=32e6 ten=2u tclk={ten-0.29u} trst={ten-0.27u} nclk=178 tedge=0.2n
vclk clk_drive 0 pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} {nclk})
rclk clk_drive clk 300
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
ren en_drive en 2k

* the radio's bias generator starts with its enable
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u)

* routes of BIAS_EN and FAST_EN to the analog part, about 200 um each, and the radio's READY input
xwbias bias_en 0 cparasitic c=20f
xwfast fast_en 0 cparasitic c=20f
xwready ready 0 cparasitic c=5f

* 50 ohm port; a burst of 40 cycles at -40 dBm available (6.325 mV peak of EMF) 6 us after EN
.param ftone=2.44e9 ttone={ten+6u} ncycles=40
bemf emf 0 v = 6.325m*sin(2*pi*ftone*(time - ttone))*(time > ttone)*(time < ttone + ncycles/ftone)
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* step marks: edges every 1/32 period while the burst runs
vmark mark 0 pulse(0 1 {ttone} 1p 1p {0.5/(16*ftone)} {1/(16*ftone)} {16*ncycles})
rmark mark 0 1k

.control
save v(rfout) v(emf) v(en) v(ready) v(bias_en) v(fast_en) i(vdvdd)
tran 10n 12u 0 10n
write tran.raw v(rfout) v(emf)

* the times below are absolute and follow ten, nclk and ttone above

* fit window: 10 cycles after the burst starts, then 20 cycles
let t_fit = 2u + 6u + 10/2.44e9
echo "t_start = $&t_fit" > tran.txt
let t_fit = 2u + 6u + 30/2.44e9
echo "t_stop = $&t_fit" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt

* each edge at half its own swing
meas tran en_high find v(en) at=11u
meas tran logic_high find v(ready) at=11u
let en_half = en_high/2
let logic_half = logic_high/2
meas tran t_en when v(en)=$&en_half rise=1
meas tran t_ready when v(ready)=$&logic_half rise=1
meas tran t_bias when v(bias_en)=$&logic_half rise=1
meas tran t_bypass_open when v(fast_en)=$&logic_half fall=1
let ready_us = (t_ready - t_en)*1e6
let bias_en_ns = (t_bias - t_en)*1e9
let charge_us = (t_bypass_open - t_bias)*1e6

* the 5 mV window is judged outside the burst and 100 ns after it
meas tran final_v avg v(rfout) from=11u to=12u
let burst = (time gt 8u) & (time lt 8u + 40/2.44e9 + 100n)
let err = abs(v(rfout) - final_v)*(1 - burst)
meas tran settle_s when err=5m cross=last
let settle_us = (settle_s - t_en)*1e6
let ready_margin_us = ready_us - settle_us

* logic supply over 8 clock periods, asleep with RST_N high and awake after READY
let dvdd_current = -i(vdvdd)
meas tran dvdd_asleep_a avg dvdd_current from=1.75u to=2u
meas tran dvdd_awake_a avg dvdd_current from=7u to=7.25u
let dvdd_asleep_ua = dvdd_asleep_a*1e6
let dvdd_awake_ua = dvdd_awake_a*1e6
print ready_us settle_us ready_margin_us bias_en_ns charge_us dvdd_asleep_ua dvdd_awake_ua
.endc
.end
