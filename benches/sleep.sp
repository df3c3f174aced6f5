* sleep: supply currents in power-down from a settled transient, the routed sequencer dropping the part on EN

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* RST_N low from time zero; EN wakes the part and falls at tsleep, halfway through CHARGE with BIAS_EN
* and FAST_EN both high; IBIAS follows EN and comes back at tibias for the second VDD figure
.param ten=1.5u tsleep={ten+1.5u} tibias={tsleep+25u} tedge=0.2n
vdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd_source 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u {tsleep} 1u {tsleep+10n} 0 {tibias} 0 {tibias+10n} 1u)
vrst rst_drive 0 pwl(0 0 {ten-0.27u} 0 {ten-0.27u+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
ren en_drive en 2k

* the clock runs 80 cycles, to 0.7 us after EN falls, then stops: each cycle of the transistor-level
* logic costs seconds of simulation, and the registers hold in SLEEP without edges
.param fclk=32e6 tclk={ten-0.29u}
vclk clk_drive 0 pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} 80)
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
save i(vdd) i(vdvdd) vdd rfout en bias_en fast_en xdut.ref xdut.nw xdut.g

* the slowest node in power-down is G, through Rg into Cc (0.9 us at ss_cold), so 20 us after tsleep
* leaves only leakage; the step is held to 1 ns as in the wakeup bench, and the windows follow tsleep and tibias
tran 50n 38u 0 1n
let supply = -i(vdd)
meas tran supply_a avg supply from=23u to=28u
meas tran supply_ibias_a avg supply from=33u to=38u
meas tran ref_v avg xdut.ref from=23u to=28u
let nw_below = v(vdd) - v(xdut.nw)
let rfout_below = v(vdd) - v(rfout)
meas tran nw_below_v avg nw_below from=23u to=28u
meas tran rfout_below_v avg rfout_below from=23u to=28u
meas tran gate_v avg xdut.g from=23u to=28u
let vdd_na = supply_a*1e9
let vdd_ibias_na = supply_ibias_a*1e9
let ref_mv = ref_v*1e3
let gate_mv = gate_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let rfout_below_vdd_mv = rfout_below_v*1e3

* the enables just before EN falls, and how long BIAS_EN takes to fall after it
meas tran en_high find v(en) at=2.9u
let half = en_high/2
meas tran bias_en_awake find v(bias_en) at=2.9u
meas tran fast_en_awake find v(fast_en) at=2.9u
meas tran t_drop when v(en)=$&half fall=1
meas tran t_bias_off when v(bias_en)=$&half fall=1
let bias_en_awake_mv = bias_en_awake*1e3
let fast_en_awake_mv = fast_en_awake*1e3
let sleep_ns = (t_bias_off - t_drop)*1e9

* logic supply in power-down over 16 clock periods, and with the clock stopped
let logic_supply = -i(vdvdd)
meas tran dvdd_a avg logic_supply from=3.2u to=3.7u
meas tran dvdd_stopped_a avg logic_supply from=23u to=28u
let dvdd_na = dvdd_a*1e9
let dvdd_stopped_na = dvdd_stopped_a*1e9
print vdd_na vdd_ibias_na ref_mv gate_mv nw_below_vdd_mv rfout_below_vdd_mv bias_en_awake_mv fast_en_awake_mv sleep_ns dvdd_na dvdd_stopped_na
.endc
.end
