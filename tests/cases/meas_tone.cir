* 2.44 ghz tone through an ideal vcvs of gain 4 on a drifting offset, matched 50 ohm port

vemf emf 0 dc 0 sin(0 0.1 2.44e9)
rport emf rfin 50
rin rfin 0 50
e1 drive 0 rfin 0 4
vdrift rfout drive pwl(0 0.6 4n 0.65)
rload rfout 0 50

.options sparse
.control
set num_threads=1
tran 10p 4n
write tran.raw time v(rfout) v(emf)
echo "t_start = 1e-9" > tran.txt
echo "t_stop = 4e-9" >> tran.txt
echo "f0 = 2.44e9" >> tran.txt
.endc
.end
