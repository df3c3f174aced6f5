* wakeup_toggle: EN dropped in CHARGE and again in SETTLE, then left high; the routed sequencer must restart from CHARGE each time

.include cells/nerveless_rx.sp
.include build/gates/lna_wake.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* supplies as in the wakeup bench
vsupply supply 0 pwl(0 0 1u {vdd})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
vdvdd dvdd_source 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p

* EN rises at ten, drops for 0.5 us at 1.5 us into CHARGE, rises at ten2, drops for 0.2 us at
* 0.4 us into SETTLE and rises for good at ten3; IBIAS follows EN as the radio's bias would
.param fclk=32e6 ten=2u ten2=4u ten3=7.7u tclk={ten-0.29u} trst={ten-0.27u} nclk=342 tedge=0.2n
vclk clk_drive 0 pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} {nclk})
rclk clk_drive clk 300
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {ten+1.5u} {dvdd} {ten+1.5u+tedge} 0 {ten2} 0 {ten2+tedge} {dvdd}
+ {ten3-0.2u} {dvdd} {ten3-0.2u+tedge} 0 {ten3} 0 {ten3+tedge} {dvdd})
ren en_drive en 2k
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u {ten+1.5u} 1u {ten+1.5u+10n} 0 {ten2} 0 {ten2+10n} 1u
+ {ten3-0.2u} 1u {ten3-0.2u+10n} 0 {ten3} 0 {ten3+10n} 1u)

* routes and the radio's READY input, as in the wakeup bench
xwbias bias_en 0 cparasitic c=20f
xwfast fast_en 0 cparasitic c=20f
xwready ready 0 cparasitic c=5f

* 50 ohm port; a burst of 40 cycles at -40 dBm available 6 us after the last rise of EN
.param ftone=2.44e9 ttone={ten3+6u} ncycles=40
bemf emf 0 v = 6.325m*sin(2*pi*ftone*(time - ttone))*(time > ttone)*(time < ttone + ncycles/ftone)
rport emf rfin 50

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

* step marks while the burst runs
vmark mark 0 pulse(0 1 {ttone} 1p 1p {0.5/(16*ftone)} {1/(16*ftone)} {16*ncycles})
rmark mark 0 1k

.control
save xdut.rfout xdut.xgm.gout v(emf) i(vload) v(en) v(ready) v(bias_en) v(fast_en)
tran 10n 17.7u 0 1n
write wakeup_tone.raw xdut.rfout i(vload) v(emf)

* the times below are absolute and follow ten, ten2, ten3 and ttone above
let t_fit = 7.7u + 6u + 10/2.44e9
echo "t_start = $&t_fit" > tran.txt
let t_fit = 7.7u + 6u + 30/2.44e9
echo "t_stop = $&t_fit" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt

* edges at half swing; READY must rise once, after the last rise of EN
meas tran en_high find v(en) at=16u
let half = en_high/2
meas tran t_en3 when v(en)=$&half rise=3
meas tran t_drop1 when v(en)=$&half fall=1
meas tran t_drop2 when v(en)=$&half fall=2
meas tran t_bias_off1 when v(bias_en)=$&half fall=1
meas tran t_bias_off2 when v(bias_en)=$&half fall=2
meas tran t_ready when v(ready)=$&half rise=1
meas tran ready_early max v(ready) from=2u to=12.1u
let ready_us = (t_ready - t_en3)*1e6
let sleep1_ns = (t_bias_off1 - t_drop1)*1e9
let sleep2_ns = (t_bias_off2 - t_drop2)*1e9
let ready_before_mv = ready_early*1e3

* RFOUT and GOUT within 5 mV for good, the burst left out
meas tran rfout_final avg xdut.rfout from=16.7u to=17.7u
meas tran gout_final avg xdut.xgm.gout from=16.7u to=17.7u
let burst = (time gt 13.7u) & (time lt 13.7u + 40/2.44e9 + 100n)
let rfout_err = abs(v(xdut.rfout) - rfout_final)*(1 - burst)
let gout_err = abs(v(xdut.xgm.gout) - gout_final)*(1 - burst)
meas tran rfout_settle_s when rfout_err=5m cross=last
meas tran gout_settle_s when gout_err=5m cross=last
let rfout_settle_us = (rfout_settle_s - t_en3)*1e6
let gout_settle_us = (gout_settle_s - t_en3)*1e6
let settle_us = max(rfout_settle_us, gout_settle_us)
let ready_margin_us = ready_us - settle_us
print ready_us settle_us rfout_settle_us gout_settle_us ready_margin_us sleep1_ns sleep2_ns ready_before_mv
.endc
.end
