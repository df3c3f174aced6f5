* wakeup: the routed sequencer wakes nerveless_lna from EN, then a tone after READY

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* VDD as in the other benches; DVDD through its bond wire with the SoC's decoupling beside the pin,
* the wire damped by 20 ohm across it (Q of 2) for the loss of package and decoupling, because the
* bare 1 nH and 10 pF ring at 1.6 GHz with a Q of 20 after every clock edge
vvdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd_source 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p

* RST_N is low from time zero, because the flops have no defined state at the operating point
* the clock runs from just before RST_N rises to 0.4 us past READY (150 cycles) and then stops,
* because each cycle of the transistor-level logic costs seconds of simulation; in ON the registers
* hold without edges, so the tone and the final level are taken with the clock stopped
.param fclk=32e6 ten=2u tclk={ten-0.29u} trst={ten-0.27u} nclk=150 tedge=0.2n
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
save v(rfout) v(emf) v(en) v(ready) v(bias_en) v(fast_en) i(vdvdd) xdut.nw

* the step is held to 1 ns: with 10 ns or 2 ns allowed between clock edges, ngspice stopped with a
* timestep too small on a rising clock edge at ss_cold and ff_hot in trial runs
tran 10n 12u 0 1n
write tran.raw v(rfout) v(emf)
write wakeup.raw v(en) v(bias_en) v(fast_en) v(ready) v(rfout) xdut.nw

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
meas tran dvdd_awake_a avg dvdd_current from=6.15u to=6.4u
let dvdd_asleep_ua = dvdd_asleep_a*1e6
let dvdd_awake_ua = dvdd_awake_a*1e6
print ready_us settle_us ready_margin_us bias_en_ns charge_us dvdd_asleep_ua dvdd_awake_ua
.endc
.end
