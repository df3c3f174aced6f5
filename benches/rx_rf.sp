* rx_rf: transconductances, s11 and the input impedance of the receiver front end

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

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

* 50 ohm port
vemf emf 0 dc 0 ac 1
rport emf rfin 50

* switch load: on-resistance and the baseband amplifier's input, with junctions and route;
* the ammeter reads the current into the mixer
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

.control
save v(rfin) v(emf) i(vemf) i(vload) i(vsupply) xdut.rfout xdut.xgm.gout xdut.nw
op
let rfout_v = v(xdut.rfout)
let gout_v = v(xdut.xgm.gout)
let nw_v = v(xdut.nw)
let supply_ua = -i(vsupply)*1e6
print rfout_v gout_v nw_v supply_ua

* band
ac lin 171 2.30e9 2.60e9
write rx_rf.raw v(rfin) v(xdut.rfout) v(emf) i(vemf) i(vload)

* wide sweep for the input's real part, points 2.3 % apart, inside the half-power width of a dip
* of Q up to about 40
ac dec 100 1e6 40e9
write rx_zin.raw v(rfin) v(emf) i(vemf)
.endc
.end
