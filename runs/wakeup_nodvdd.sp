* wakeup_nodvdd: the logic supply absent with VDD up, the radio's CLK, RST_N and EN driven as if awake

.include cells/nerveless_lna.sp
.include build/gates/lna_wake.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna
xlogic clk rst_n en bias_en fast_en ready dvdd 0 lna_wake

* DVDD held at 0 V through its wire; the radio's lines swing to dvdd
vvdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd_source 0 0
rdvdd dvdd_source dvdd_wire 0.5
ldvdd dvdd_wire dvdd 1n
rdamp dvdd_wire dvdd 20
cdvdd dvdd 0 10p

* EN high from ten with IBIAS off, then IBIAS on from ten + 6 us; the clock runs throughout
.param fclk=32e6 ten=4u tclk=1.71u tedge=0.2n
vclk clk_drive 0 pulse(0 {dvdd} {tclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_drive clk 300
vrst rst_drive 0 pwl(0 0 1.73u 0 {1.73u+tedge} {dvdd})
rrst rst_drive rst_n 2k
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
ren en_drive en 2k
ibias vdd ibias pwl(0 0 {ten+6u} 0 {ten+6u+10n} 1u)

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
save i(vvdd) v(vdd) v(rfout) v(bias_en) v(fast_en) v(ready) xdut.nw xdut.ref
tran 20n 20u 0 20n

* windows follow ten above, both with EN high; the first with IBIAS off as in the sleep bench, the second with it on
let supply = -i(vvdd)
meas tran supply_a avg supply from=6u to=10u
meas tran supply_ibias_a avg supply from=16u to=20u
meas tran bias_en_max max v(bias_en) from=2u to=20u
meas tran fast_en_max max v(fast_en) from=2u to=20u
meas tran ready_max max v(ready) from=2u to=20u
let nw_below = v(vdd) - v(xdut.nw)
meas tran nw_below_v avg nw_below from=16u to=20u
meas tran ref_v avg xdut.ref from=16u to=20u
let vdd_na = supply_a*1e9
let vdd_ibias_na = supply_ibias_a*1e9
let bias_en_max_mv = bias_en_max*1e3
let fast_en_max_mv = fast_en_max*1e3
let ready_max_mv = ready_max*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let ref_mv = ref_v*1e3
print vdd_na vdd_ibias_na bias_en_max_mv fast_en_max_mv ready_max_mv nw_below_vdd_mv ref_mv
.endc
.end
