* sleep: supply currents in power-down from a settled transient, the routed sequencer dropping the part from ON on EN

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* RST_N low from time zero, then EN wakes the part and falls at tsleep; IBIAS follows EN and comes
* back at tibias for the second VDD figure
.param ten=1.5u tsleep=16u tibias=56u tedge=0.2n
vdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u {tsleep} 1u {tsleep+10n} 0 {tibias} 0 {tibias+10n} 1u)
vrst rst_drive 0 pwl(0 0 {ten-0.27u} 0 {ten-0.27u+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
ren en_drive en 2k

* the clock runs through the wake-up to past READY (154 cycles) and again for 20 cycles in power-down,
* because each cycle of the transistor-level logic costs seconds of simulation; EN therefore falls
* with the clock stopped, which the sequencer must follow without an edge
.param fclk=32e6 tclk={ten-0.29u} tclk_sleep={tsleep+1.01u}
vclk clk_drive clk_sleep pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} 154)
vclk_sleep clk_sleep 0 pulse(0 {dvdd} {tclk_sleep} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} 20)
rclk clk_drive clk 300

* routes of BIAS_EN and FAST_EN to the analog part, about 200 um each, and the radio's READY input
xwbias bias_en 0 cparasitic c=20f
xwfast fast_en 0 cparasitic c=20f
xwready ready 0 cparasitic c=5f

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
save i(vdd) i(vdvdd) vdd rfout ready xdut.ref xdut.nw xdut.g

* the slowest node in power-down is G, through Rg into Cc (under 1 us), so 30 us after tsleep
* leaves only leakage; the windows follow tsleep, tclk_sleep and tibias above
tran 50n 76u 0 50n
let supply = -i(vdd)
meas tran supply_a avg supply from=46u to=56u
meas tran supply_ibias_a avg supply from=66u to=76u
meas tran ref_v avg xdut.ref from=46u to=56u
let nw_below = v(vdd) - v(xdut.nw)
let rfout_below = v(vdd) - v(rfout)
meas tran nw_below_v avg nw_below from=46u to=56u
meas tran rfout_below_v avg rfout_below from=46u to=56u
meas tran gate_v avg xdut.g from=46u to=56u
meas tran ready_before_v find v(ready) at=15u
let vdd_na = supply_a*1e9
let vdd_ibias_na = supply_ibias_a*1e9
let ref_mv = ref_v*1e3
let gate_mv = gate_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let rfout_below_vdd_mv = rfout_below_v*1e3
let ready_before_sleep_mv = ready_before_v*1e3

* logic supply in power-down over 16 clock periods, and with the clock stopped
let logic_supply = -i(vdvdd)
meas tran dvdd_a avg logic_supply from=17.1u to=17.6u
meas tran dvdd_stopped_a avg logic_supply from=46u to=56u
let dvdd_na = dvdd_a*1e9
let dvdd_stopped_na = dvdd_stopped_a*1e9
print vdd_na vdd_ibias_na ref_mv gate_mv nw_below_vdd_mv rfout_below_vdd_mv ready_before_sleep_mv dvdd_na dvdd_stopped_na
.endc
.end
