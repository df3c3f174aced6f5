* loop probe check: known loop, driver gain -100 with 20 kohm out, 50 kohm || 1 pF load at the break
.param a=100 rs=20k rl=50k cl=1p
e1 d 0 x 0 {-a}
rs d y {rs}
vinj x y dc 0 ac 1
iinj 0 x dc 0 ac 0
rl x 0 {rl}
cl x 0 {cl}
.control
ac dec 10 1e3 1e9
let tv = -v(y)/v(x)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 1e3 1e9
let idrv = i(vinj)
let ti = idrv/(1 - idrv)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let zl = 1/(1/50k + j(2*pi*frequency*1p))
let ttrue = 100*zl/(zl + 20k)
let err = abs(t - ttrue)/abs(ttrue)
let tv_err = abs(ac1.tv - ttrue)/abs(ttrue)
let t_err_max = vecmax(err)
let tv_err_max = vecmax(tv_err)
print t_err_max tv_err_max
.endc
.end
