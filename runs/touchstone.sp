* touchstone: two-port S-parameters of the lna alone, 50 ohm at both ports

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* port 1
vemf1 emf1 0 dc 0 ac 1
rport1 emf1 rfin 50

* port 2, through an ideal 1 uF so that RFOUT has no dc load and the loop sets its level
vemf2 emf2 0 dc 0 ac 0
rport2 emf2 p2 50
cport2 p2 rfout 1u

* drive at port 1, then at port 2, each plot appended to touchstone.raw
.control
set appendwrite
op
ac lin 91 2.0e9 2.9e9
write touchstone.raw v(rfin) v(rfout) v(emf1) v(emf2) i(vemf1) i(vemf2)
alter vemf1 acmag = 0
alter vemf2 acmag = 1
ac lin 91 2.0e9 2.9e9
write touchstone.raw v(rfin) v(rfout) v(emf1) v(emf2) i(vemf1) i(vemf2)
.endc
.end
