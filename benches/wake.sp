* wake: from power-down to a settled output with BIAS_EN and FAST_EN in the sequencer's order, then a tone

.include cells/nerveless_lna.sp

* nerveless_lna built from its blocks, with an ammeter across the CTRL to NW join and the
* wellrange bench's offset source at SENSE, 0 V until the sweep after the wake-up
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr sense ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider
vwell ctrl nw 0
vinj sense outr dc 0

* powered up asleep; BIAS_EN rises at ten, which is time zero of every figure
* FAST_EN closes the bypass for tcharge: the divider's 8.1 time constants at ss_cold (2.45 us)
* with margin, 96 cycles of the 32 MHz clock
* The dc values are the awake state for the sweep after the transient. The transient's own
* operating point takes each pwl at t = 0, so it still starts unpowered and asleep.
.param ten=4u tcharge=3u tedge=0.2n
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 1u pwl(0 0 {ten} 0 {ten+10n} 1u)
vbias_en bias_en_drive 0 dc {dvdd} pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 dc 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {ten+tcharge} {dvdd} {ten+tcharge+tedge} 0)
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
save v(rfout) v(emf) i(vwell) g ref nw vdd outr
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

* whole current through the join while waking, the well's charging current included
let join = abs(i(vwell))
meas tran join_max_a max join from=4u to=10u
let join_max_ua = join_max_a*1e6

* deepest forward bias of the well against VDD and against the drains
let nw_below = v(vdd) - v(nw)
let main_above = v(rfout) - v(nw)
let replica_above = v(outr) - v(nw)
let drain_above = main_above + (replica_above - main_above)*(replica_above gt main_above)
meas tran nw_below_max_v max nw_below from=4u to=10u
meas tran drain_above_max_v max drain_above from=4u to=10u
meas tran nw_below_v avg nw_below from=13u to=14u
let nw_below_vdd_max_mv = nw_below_max_v*1e3
let drain_above_nw_max_mv = drain_above_max_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3

let gate_ref_open_mv = gate_open_v*1e3
meas tran err_at_6us find err at=10u
let final_err_mv = err_at_6us*1e3
print wake_us kick_mv gate_ref_open_mv join_max_ua nw_below_vdd_max_mv drain_above_nw_max_mv nw_below_vdd_mv final_err_mv
set deepest = "$&nw_below_max_v"
set drain_deepest = "$&drain_above_max_v"

* The junction's forward current is read from a DC sweep of the same circuit, awake, where no
* charging current flows: the offset at SENSE moves the well with the loop holding, as in the
* wellrange bench, and the current at the deepest forward bias is looked up. The search fails,
* and voids the run, if the sweep never reaches that depth or ran asleep with the well at VDD.
dc vinj -0.7 0.7 1m
let junction = -i(vwell)
let nw_below_dc = v(vdd) - v(nw)
meas dc source_a find junction when nw_below_dc=$deepest cross=1

* The drains join in while the outputs are still high, as early in the wake-up, and the sweep
* does not hold them at VDD. Each drain diffusion is smaller than its source in the extracted
* core (0.175 against 0.313 um2 a finger, same width), so the sweep's current at the drains'
* deepest bias is added as a bound on their share.
meas dc shallowest_v min nw_below_dc
if $drain_deepest > shallowest_v
  meas dc drain_a find junction when nw_below_dc=$drain_deepest cross=1
else
  let drain_a = 0
end
let junction_max_ua = (source_a + drain_a)*1e6
print junction_max_ua
.endc
.end
