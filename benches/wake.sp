* wake: from power-down to a settled output with BIAS_EN and FAST_EN in the sequencer's order, then a tone

.include cells/nerveless_lna.sp

* nerveless_lna built from its blocks, with an ammeter across the CTRL to NW join
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr outr ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider
vwell ctrl nw 0

* powered up asleep; BIAS_EN rises at ten, which is time zero of every figure
* FAST_EN closes the bypass for tcharge: the divider's 8.1 time constants at ss_cold (2.45 us)
* with margin, 96 cycles of the 32 MHz clock
.param ten=4u tcharge=3u tedge=0.2n
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u)
vbias_en bias_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {ten+tcharge} {dvdd} {ten+tcharge+tedge} 0)
rfast_en fast_en_drive fast_en 2k

* 50 ohm port; a burst of 40 cycles at -40 dBm available (6.325 mV peak of EMF) from 6 us,
* so the output is seen settled again after it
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
save v(rfout) v(emf) i(vwell) g ref nw vdd
tran 10n 14u 0 10n
write tran.raw v(rfout) v(emf)

* fit window: 10 cycles after the burst starts, then 20 cycles
let t_fit = 6u + 4u + 10/2.44e9
echo "t_start = $&t_fit" > tran.txt
let t_fit = 6u + 4u + 30/2.44e9
echo "t_stop = $&t_fit" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt

* final level well after the burst; the 5 mV window is judged outside the burst and 100 ns after it
meas tran final_v avg v(rfout) from=13u to=14u
let burst = (time gt 10u) & (time lt 10u + 40/2.44e9 + 100n)
let err = abs(v(rfout) - final_v)*(1 - burst)
meas tran settle_s when err=5m cross=last
let wake_us = (settle_s - 4u)*1e6

* the step that the opening bypass leaves at the output, and G against REF just after it; the
* times here and below are absolute and follow ten, tcharge and ttone of the parameters above
meas tran open_before find v(rfout) at=6.995u
meas tran open_after find v(rfout) at=7.05u
let kick_mv = (open_after - open_before)*1e3
let gate_ref = v(g) - v(ref)
meas tran gate_open_v find gate_ref at=7.05u

* junction and well current through the join while waking
let join = abs(i(vwell))
meas tran join_max_a max join from=4u to=10u
let junction_max_ua = join_max_a*1e6
let nw_below = v(vdd) - v(nw)
meas tran nw_below_v avg nw_below from=13u to=14u
let nw_below_vdd_mv = nw_below_v*1e3
let gate_ref_open_mv = gate_open_v*1e3
meas tran err_at_6us find err at=10u
let final_err_mv = err_at_6us*1e3
print wake_us kick_mv gate_ref_open_mv junction_max_ua nw_below_vdd_mv final_err_mv
.endc
.end
