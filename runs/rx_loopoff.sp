* rx_loopoff: GOUT and RFOUT with the error amplifier cut off and the shared well held below VDD

.include cells/nerveless_rx.sp

* the blocks of nerveless_rx, with CTRL on its own node and NW held by vhold
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr outr ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xdivider vdd ref bias_off 0 lna_divider
xwires g ref rfout nw nwg 0 rx_wires
rrailg vddg vddg_gm 0.1
rrails 0 vss_gm 0.1
xgm rfout out nwg bias_off vddg_gm vss_gm nerveless_gm
vhold vdd nw {forward_bias_held_v}

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 {vdd}
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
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

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

.control
op

* VDD/2 is half the VDD pin, as the rx_dc bench takes it
let half = v(vdd)/2
let forward_bias_v = v(vdd) - v(nw)
let rfout_off_mv = (v(rfout) - half)*1e3
let gout_off_mv = (v(xgm.gout) - half)*1e3
let gout_rfout_mv = (v(xgm.gout) - v(rfout))*1e3
let ctrl_v = v(ctrl)
print forward_bias_v rfout_off_mv gout_off_mv gout_rfout_mv ctrl_v
.endc
.end
