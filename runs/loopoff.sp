* loopoff: output level with the error amplifier cut off and the well held below VDD

.include cells/nerveless_lna.sp

* the blocks of nerveless_lna, with CTRL on its own node and NW held by vhold
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr outr ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider
vhold vdd nw {forward_bias_held_v}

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

.control
op
let half = v(vdd)/2
let forward_bias_v = v(vdd) - v(nw)
let vout_off_mv = (v(rfout) - half)*1e3
let replica_mv = (v(outr) - v(ref))*1e3
let divider_mv = (v(ref) - half)*1e3
let replica_to_main_mv = (v(rfout) - v(outr))*1e3
let ctrl_v = v(ctrl)
print forward_bias_v vout_off_mv replica_mv divider_mv replica_to_main_mv ctrl_v
.endc
.end
