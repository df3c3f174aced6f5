* rx_loop: the lna's bias-loop gain with the transconductor on NW, broken at SENSE by double injection

.include cells/nerveless_rx.sp

* the blocks of nerveless_rx, with the probe between OUTR and SENSE
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr sense nw nw ibias bias_en fast_en bias_off vdd 0 lna_core
xdivider vdd ref bias_off 0 lna_divider
xwires g ref rfout nw nwg 0 rx_wires
rvddg vddg vddg_gm 0.1
rvss 0 vss_gm 0.1
xgm rfout out nwg bias_off vddg_gm vss_gm nerveless_gm

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 {vdd}
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg_pin supply vddg_wire 0.5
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

* injection: series voltage (+ on the load side) and shunt current, 0 V and 0 A at dc
vinj sense outr dc 0 ac 1
iinj 0 sense dc 0 ac 0

.control
op
ac dec 20 10 1e9
let tv = -v(outr)/v(sense)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1e9
let idrv = i(vinj)
let ti = idrv/(1 - idrv)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_dc_db find tdb at=10
meas ac fc_hz when tdb=0 fall=1
meas ac phase_deg find tph at=fc_hz
let pm_deg = 180 + phase_deg
let fc_khz = fc_hz/1e3
print pm_deg fc_khz loop_dc_db
.endc
.end
