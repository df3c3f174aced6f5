* matched 6 dB t pad held at 290 k into a noiseless load, read as the load current

.param loss=6 k={pwr(10, loss/20)}
.param rseries={50*(k-1)/(k+1)} rshunt={100*k/(k*k-1)}

vemf emf 0 dc 0 ac 1
rport emf rfin 50 noisy=0
rload out nl 50 noisy=0
vload nl 0 0
hload iload 0 vload 1

* held at 290 k by dtemp, as in meas_pad.cir
r1 rfin mid {rseries} dtemp=-68.15
r2 mid 0 {rshunt} dtemp=-68.15
r3 mid out {rseries} dtemp=-68.15

.temp 85
.options sparse
.control
set num_threads=1
ac lin 3 2.43e9 2.45e9
noise v(iload) vemf lin 3 2.43e9 2.45e9 1
setplot ac1
write rx_noise.raw v(iload) v(emf)
set appendwrite
setplot noise1
write rx_noise.raw onoise_spectrum onoise_r2
.endc
.end
