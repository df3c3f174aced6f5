* test case: wakeup traces with known edges, EN at half swing 1.1 us, READY 4.1 us after it, EN falling at 9.1 us

.subckt gm rfout
egm drive 0 rfout 0 1
rgm drive gout 5k
cgm gout 0 100p
.ends

.subckt part bias_en
vtop top 0 1.2
enw nw top bias_en 0 -0.33
edrive drive top bias_en 0 -0.5
rout drive rfout 10k
cout rfout 0 100p
xgm rfout gm
.ends

ven en 0 pwl(0 0 1u 0 1.2u 1.2 9u 1.2 9.2u 0)
vbias bias_en 0 pwl(0 0 1.2u 0 1.3u 1.2 9.2u 1.2 9.3u 0)
vfast fast_en 0 pwl(0 0 1.2u 0 1.3u 1.2 4.2u 1.2 4.3u 0)
vready ready 0 pwl(0 0 5.1u 0 5.3u 1.2 9.2u 1.2 9.3u 0)
xdut bias_en part

.control
save xdut.rfout xdut.xgm.gout xdut.nw v(en) v(ready) v(bias_en) v(fast_en)
tran 10n 12u
write wakeup.raw v(en) v(bias_en) v(fast_en) v(ready) xdut.rfout xdut.xgm.gout xdut.nw
.endc
.end
