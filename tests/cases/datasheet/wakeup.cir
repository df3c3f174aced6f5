* test case: wakeup traces with known edges, EN at half swing 1.1 us and READY 4.1 us after it

.subckt part bias_en rfout
vtop top 0 1.2
enw nw top bias_en 0 -0.33
edrive drive top bias_en 0 -0.5
rout drive rfout 10k
cout rfout 0 100p
.ends

ven en 0 pwl(0 0 1u 0 1.2u 1.2)
vbias bias_en 0 pwl(0 0 1.2u 0 1.3u 1.2)
vfast fast_en 0 pwl(0 0 1.2u 0 1.3u 1.2 4.2u 1.2 4.3u 0)
vready ready 0 pwl(0 0 5.1u 0 5.3u 1.2)
xdut bias_en rfout part

.control
tran 10n 8u
write wakeup.raw v(en) v(bias_en) v(fast_en) v(ready) v(rfout) v(xdut.nw)
.endc
.end
