* wellrange: n-well control range of the bias loop, with the loop margin at both ends

.include cells/nerveless_lna.sp

* the blocks of nerveless_lna, with an ammeter at the CTRL to NW join and the loop probe at SENSE
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr sense ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider
vwell ctrl nw 0

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* injection as in the loop bench; the dc value of vinj offsets SENSE from OUTR, so the
* loop moves OUTR by the offset and NW with it
vinj sense outr dc 0 ac 1
iinj 0 sense dc 0 ac 0

.control
save v(vdd) v(ref) v(nw) v(outr) v(sense) i(vwell) i(vinj)

* idle
op
let idle_nw_v = v(nw)
let idle_fwd_v = v(vdd) - v(nw)
let idle_junction_na = -i(vwell)*1e9
print idle_nw_v idle_fwd_v idle_junction_na

* offset sweep, past the point where OUTR meets either rail
dc vinj -0.7 0.7 1m
let junction = -i(vwell)
let fwd = v(vdd) - v(nw)
* dc loop gain T: the closed loop passes 1/(1 + T) of an offset step to V(SENSE) - V(REF)
let hold = 1/deriv(v(sense) - v(ref)) - 1
meas dc nw_max_v max v(nw)

* a failed meas keeps the value its name held, so each search starts from an offset out of range
let deep_offset_v = 10
let shallow_vdd_offset_v = 10
let shallow_hold_offset_v = 10
meas dc deep_offset_v when junction=2.5u fall=last
meas dc shallow_vdd_offset_v when fwd=0 fall=1
meas dc shallow_hold_offset_v when hold=10 fall=last
set deep = "$&deep_offset_v"
set shallow_vdd = "$&shallow_vdd_offset_v"
set shallow_hold = "$&shallow_hold_offset_v"

* shallow end: NW at VDD, or else the highest well the loop still holds with 20 dB of dc gain
set shallow = 10
if $shallow_hold < 1
  set shallow = $shallow_hold
end
if $shallow_vdd < $shallow
  set shallow = $shallow_vdd
  echo shallow end: NW reaches VDD
else
  if $shallow < 1
    echo shallow end: NW does not reach VDD
    echo shallow end: taken at the highest well that the loop holds with 20 dB of dc gain
  end
end

* deep end, junction current a quarter of the 10 uA sink
if $deep < 1
  alter @vinj[dc] = $deep
  op
  let deep_offset_mv = $deep*1e3
  let deep_nw_v = v(nw)
  let deep_fwd_v = v(vdd) - v(nw)
  let deep_junction_ua = -i(vwell)*1e6
  print deep_offset_mv deep_nw_v deep_fwd_v deep_junction_ua

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1e9
  let tv = -v(outr)/v(sense)
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1e9
  let idrv = i(vinj)
  let ti = idrv/(1 - idrv)
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac deep_loop_dc_db find tdb at=10
  print deep_loop_dc_db
  let deep_fc_hz = 0
  meas ac deep_fc_hz when tdb=0 fall=1
  if deep_fc_hz > 0
    meas ac deep_phase_deg find tph at=deep_fc_hz
    let deep_pm_deg = 180 + deep_phase_deg
    let deep_fc_khz = deep_fc_hz/1e3
    print deep_pm_deg deep_fc_khz
  else
    echo deep end: the loop gain has no 0 dB crossing so there is no margin
  end
else
  echo deep end: the junction current does not reach 2.5 uA in the sweep
end

if $shallow < 1
  alter @vinj[dc] = $shallow
  op
  let shallow_offset_mv = $shallow*1e3
  let shallow_nw_v = v(nw)
  let shallow_fwd_v = v(vdd) - v(nw)
  let shallow_junction_na = -i(vwell)*1e9
  print shallow_offset_mv shallow_nw_v shallow_fwd_v shallow_junction_na

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1e9
  let tv = -v(outr)/v(sense)
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1e9
  let idrv = i(vinj)
  let ti = idrv/(1 - idrv)
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac shallow_loop_dc_db find tdb at=10
  print shallow_loop_dc_db
  let shallow_fc_hz = 0
  meas ac shallow_fc_hz when tdb=0 fall=1
  if shallow_fc_hz > 0
    meas ac shallow_phase_deg find tph at=shallow_fc_hz
    let shallow_pm_deg = 180 + shallow_phase_deg
    let shallow_fc_khz = shallow_fc_hz/1e3
    print shallow_pm_deg shallow_fc_khz
  else
    echo shallow end: the loop gain has no 0 dB crossing so there is no margin
  end
else
  echo shallow end: not found in the sweep
end
.endc
.end
