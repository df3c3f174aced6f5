* wakeup_vddlate: EN asserted with DVDD up and VDD still off; VDD ramps in 1 us from 3 us after EN

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* VDD late, so the count runs out before the analog part has a supply
.param ten=2u tvdd={ten+3u}
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
vdvdd dvdd_source 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p

* clock until past READY, as in the wakeup bench
.param fclk=32e6 tclk={ten-0.29u} trst={ten-0.27u} nclk=162 tedge=0.2n
vclk clk_drive 0 pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} {nclk})
rclk clk_drive clk 300
vrst rst_drive 0 pwl(0 0 {trst} 0 {trst+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
ren en_drive en 2k

* the radio's bias generator starts with its enable and follows VDD
bibias vdd ibias i = 1u*(time > ten)*min(1, max(0, v(vdd)/{vdd}))

xwbias bias_en 0 cparasitic c=20f
xwfast fast_en 0 cparasitic c=20f
xwready ready 0 cparasitic c=5f

* quiet 50 ohm port and the mixer input load
vemf emf 0 0
rport emf rfin 50
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
save v(rfout) v(en) v(ready) v(vdd)
tran 10n 28u 0 1n

* the times below are absolute and follow ten and tvdd above
meas tran en_high find v(en) at=27u
let half = en_high/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = (t_ready - t_en)*1e6

* settling is taken from EN as in the wakeup bench, and from the end of the VDD ramp
meas tran final_v avg v(rfout) from=27u to=28u
let err = abs(v(rfout) - final_v)
meas tran settle_s when err=5m cross=last
let settle_us = (settle_s - t_en)*1e6
let settle_after_vdd_us = (settle_s - 6u)*1e6
let ready_margin_us = ready_us - settle_us
print ready_us settle_us settle_after_vdd_us ready_margin_us
.endc
.end
