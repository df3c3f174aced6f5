* ideal front end: 100 ohm parallel 0.3 pf at the port, rfout = 4 v(rfin), 5 ms into the load

.subckt front rfin out
rin rfin 0 100
cin rfin 0 0.3p
e1 rfout 0 rfin 0 4
g1 0 out rfout 0 5m
.ends front

vemf emf 0 dc 0 ac 1
rport emf rfin 50
xdut rfin out front
rl out nl 100
vload nl 0 0

.options sparse
.control
set num_threads=1
ac lin 171 2.30e9 2.60e9
write rx_rf.raw v(rfin) v(xdut.rfout) v(emf) i(vemf) i(vload)
ac dec 100 1e6 40e9
write rx_zin.raw v(rfin) v(emf) i(vemf)
.endc
.end
