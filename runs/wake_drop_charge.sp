* wake_drop_charge: the wake bench's sequence with BIAS_EN and FAST_EN dropped for 0.5 us in the middle of CHARGE

.include cells/nerveless_lna.sp

* nerveless_lna built from its blocks, as in the wake bench
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr sense ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider
vwell ctrl nw 0
vinj sense outr dc 0

* BIAS_EN rises at ten, both lines fall at tdrop and rise again at tup, and FAST_EN opens the
* bypass at ten + tcharge as in the wake bench, so CHARGE is 0.5 us shorter than a new EN would
* give. With restart=1 the bypass stays closed for a whole tcharge after tup instead, as the
* sequencer's count does. IBIAS follows BIAS_EN.
* The dc values are the awake state for the sweep after the transient.
.param ten=4u tcharge=3u tedge=0.2n tdrop={ten+1.5u} tup={tdrop+0.5u} restart=0
.param topen={ten+tcharge+restart*(tup-ten)}
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 1u pwl(0 0 {ten} 0 {ten+10n} 1u {tdrop} 1u {tdrop+10n} 0 {tup} 0 {tup+10n} 1u)
vbias_en bias_en_drive 0 dc {dvdd} pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tdrop} {dvdd} {tdrop+tedge} 0
+ {tup} 0 {tup+tedge} {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 dc 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tdrop} {dvdd} {tdrop+tedge} 0
+ {tup} 0 {tup+tedge} {dvdd} {topen} {dvdd} {topen+tedge} 0)
rfast_en fast_en_drive fast_en 2k

* 50 ohm port; a burst of 40 cycles at -40 dBm available 6 us after the last rise of BIAS_EN
.param ftone=2.44e9 ttone={tup+6u} ncycles=40
bemf emf 0 v = 6.325m*sin(2*pi*ftone*(time - ttone))*(time > ttone)*(time < ttone + ncycles/ftone)
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* step marks while the burst runs
vmark mark 0 pulse(0 1 {ttone} 1p 1p {0.5/(16*ftone)} {1/(16*ftone)} {16*ncycles})
rmark mark 0 1k

.control
save v(rfout) v(emf) i(vwell) g ref nw vdd outr
tran 10n 16u 0 10n
write tran.raw v(rfout) v(emf)

* the times below are absolute and follow ten, tup and ttone above
let t_fit = 12u + 10/2.44e9
echo "t_start = $&t_fit" > tran.txt
let t_fit = 12u + 30/2.44e9
echo "t_stop = $&t_fit" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt

* RFOUT within 5 mV for good after the last rise, the burst left out
meas tran final_v avg v(rfout) from=15u to=16u
let burst = (time gt 12u) & (time lt 12u + 40/2.44e9 + 100n)
let err = abs(v(rfout) - final_v)*(1 - burst)
meas tran settle_s when err=5m cross=last
let wake_us = (settle_s - 6u)*1e6

* whole current through the join, charging current included
let join = abs(i(vwell))
meas tran join_max_a max join from=4u to=12u
let join_max_ua = join_max_a*1e6

* deepest forward bias of the well against VDD and against the drains
let nw_below = v(vdd) - v(nw)
let main_above = v(rfout) - v(nw)
let replica_above = v(outr) - v(nw)
let drain_above = main_above + (replica_above - main_above)*(replica_above gt main_above)
meas tran nw_below_max_v max nw_below from=4u to=12u
meas tran drain_above_max_v max drain_above from=4u to=12u
meas tran nw_below_v avg nw_below from=15u to=16u
let nw_below_vdd_max_mv = nw_below_max_v*1e3
let drain_above_nw_max_mv = drain_above_max_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
print wake_us join_max_ua nw_below_vdd_max_mv drain_above_nw_max_mv nw_below_vdd_mv
set deepest = "$&nw_below_max_v"
set drain_deepest = "$&drain_above_max_v"

* junction's forward current from the awake DC sweep, read as in the wake bench
dc vinj -0.7 0.7 1m
let junction = -i(vwell)
let nw_below_dc = v(vdd) - v(nw)
meas dc source_a find junction when nw_below_dc=$deepest cross=1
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
