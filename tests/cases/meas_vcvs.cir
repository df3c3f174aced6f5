* ideal vcvs of gain 4 behind 100 ohm parallel 0.3 pf, fed from a 50 ohm port

vemf emf 0 dc 0 ac 1
rport emf rfin 50
rin rfin 0 100
cin rfin 0 0.3p
e1 rfout 0 rfin 0 4
rload rfout 0 50

.options sparse
.control
set num_threads=1
ac lin 201 2.3e9 2.5e9
write rf.raw frequency v(rfin) v(rfout) v(emf) i(vemf)
.endc
.end
