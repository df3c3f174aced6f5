* wakeup: the routed sequencer wakes the front end from EN, a tone after READY, then EN falls and the part sleeps

.include cells/nerveless_rx.sp
.include build/gates/lna_wake.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* reltol 1e-3 in place of the 1e-4 of every other bench: at each of the five corners it gives the
* same figures to the rows' precision in half the time (doc/notes/wakeup-tolerance.md)
.options reltol=1e-3

* one supply, VDD and VDDG each through its own bond wire with the soc's decoupling beside the pin
vsupply supply 0 pwl(0 0 1u {vdd})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p

* DVDD through its bond wire, the wire damped by 20 ohm across it (Q of 2) for the loss of package
* and decoupling, because the bare 1 nH and 10 pF ring at 1.6 GHz with a Q of 20 after every clock edge
vdvdd dvdd_source 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p

* RST_N is low from time zero, because the flops have no defined state at the operating point.
* each clock edge of the transistor-level logic costs seconds, so the clock runs in two bursts:
* 155 cycles from two cycles before EN to 0.3 us past READY, and 30 cycles from four cycles
* before EN falls; in ON and in SLEEP the registers hold without edges
.param fclk=32e6 ten=2u trst={ten-0.27u} tedge=0.2n
.param tclk1={ten-2/fclk} nclk1=155 tsleep=12.1u tclk2={tsleep-4/fclk} nclk2=30
vclk1 clk_wake 0 pulse(0 {dvdd} {tclk1} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} {nclk1})
vclk2 clk_drive clk_wake pulse(0 {dvdd} {tclk2} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} {nclk2})
rclk clk_drive clk 300
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
ren en_drive en 2k

* the radio's bias generator follows its enable
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u {tsleep} 1u {tsleep+10n} 0)

* routes of BIAS_EN and FAST_EN to the analog part, about 200 um each, and the radio's READY input
xwbias bias_en 0 cparasitic c=20f
xwfast fast_en 0 cparasitic c=20f
xwready ready 0 cparasitic c=5f

* 50 ohm port; a burst of 40 cycles at -40 dBm available (6.325 mV peak of EMF) 6 us after EN
.param ftone=2.44e9 ttone={ten+6u} ncycles=40
bemf emf 0 v = 6.325m*sin(2*pi*ftone*(time - ttone))*(time > ttone)*(time < ttone + ncycles/ftone)
rport emf rfin 50

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

* step marks: edges every 1/32 period while the burst runs
vmark mark 0 pulse(0 1 {ttone} 1p 1p {0.5/(16*ftone)} {1/(16*ftone)} {16*ncycles})
rmark mark 0 1k

.control
save xdut.rfout xdut.xgm.gout xdut.nw v(emf) i(vload) v(en) v(ready) v(bias_en) v(fast_en) i(vdvdd)

* the step is held to 1 ns: with 10 ns or 2 ns allowed between clock edges, ngspice stopped with a
* timestep too small on a rising clock edge at ss_cold and ff_hot
tran 10n 13.8u 0 1n
write wakeup_tone.raw xdut.rfout i(vload) v(emf)
write wakeup.raw v(en) v(bias_en) v(fast_en) v(ready) xdut.rfout xdut.xgm.gout xdut.nw

* the times below are absolute and follow ten, tsleep, nclk1 and ttone above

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

* RFOUT and GOUT within 5 mV of final for good, judged awake before the second clock burst,
* outside the tone and 100 ns after it
meas tran rfout_final avg xdut.rfout from=11u to=11.9u
meas tran gout_final avg xdut.xgm.gout from=11u to=11.9u
let judged = (time lt 11.9u) & ((time lt 8u) | (time gt 8u + 40/2.44e9 + 100n))
let rfout_err = abs(v(xdut.rfout) - rfout_final)*judged
let gout_err = abs(v(xdut.xgm.gout) - gout_final)*judged
meas tran rfout_settle_s when rfout_err=5m cross=last
meas tran gout_settle_s when gout_err=5m cross=last
let rfout_settle_us = (rfout_settle_s - t_en)*1e6
let gout_settle_us = (gout_settle_s - t_en)*1e6
let settle_us = max(rfout_settle_us, gout_settle_us)
let ready_margin_us = ready_us - settle_us

* logic supply over 8 clock periods in ON, then asleep: 16 periods with the clock running,
* and 0.5 us with it stopped
let dvdd_current = -i(vdvdd)
meas tran dvdd_awake_a avg dvdd_current from=6.5u to=6.75u
meas tran dvdd_asleep_a avg dvdd_current from=12.35u to=12.85u
meas tran dvdd_stopped_a avg dvdd_current from=13.3u to=13.8u
let dvdd_awake_ua = dvdd_awake_a*1e6
let dvdd_asleep_ua = dvdd_asleep_a*1e6
let dvdd_stopped_na = dvdd_stopped_a*1e9

* BIAS_EN's fall after EN falls, and the enables once asleep
meas tran t_drop when v(en)=$&en_half fall=1
meas tran t_bias_off when v(bias_en)=$&logic_half fall=1
meas tran bias_en_asleep max v(bias_en) from=12.35u to=13.8u
meas tran fast_en_asleep max v(fast_en) from=12.35u to=13.8u
meas tran ready_asleep max v(ready) from=12.35u to=13.8u
let sleep_ns = (t_bias_off - t_drop)*1e9
let enables_asleep_mv = max(max(bias_en_asleep, fast_en_asleep), ready_asleep)*1e3
print ready_us settle_us rfout_settle_us gout_settle_us ready_margin_us bias_en_ns charge_us
print dvdd_awake_ua dvdd_asleep_ua dvdd_stopped_na sleep_ns enables_asleep_mv
.endc
.end
