* matched 6 dB t pad held at 290 k, noiseless port and load

.param loss=6 k={pwr(10, loss/20)}
.param rseries={50*(k-1)/(k+1)} rshunt={100*k/(k*k-1)}

vemf emf 0 dc 0 ac 1
rport emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

* ngspice 45 adds tnom (in celsius) to the noise temperature of a resistor given temp=,
* so the pad is held at 290 k by dtemp instead
r1 rfin mid {rseries} dtemp=-68.15
r2 mid 0 {rshunt} dtemp=-68.15
r3 mid rfout {rseries} dtemp=-68.15

.temp 85
.options sparse
.control
set num_threads=1
noise v(rfout) vemf lin 3 2.40e9 2.48e9
ac lin 3 2.40e9 2.48e9
write noise.raw noise1.all frequency v(rfout) v(emf)
.endc
.end
