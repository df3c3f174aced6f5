* test case: wake deck as run, its timing lines only

.param vdd=1.2
.param ten=4u tcharge=3u tedge=0.2n
vfast_en fast_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {ten+tcharge} {dvdd} {ten+tcharge+tedge} 0)
.param ftone=2.44e9 ttone={ten+6u} ncycles=40
.end
