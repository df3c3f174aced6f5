* gamma: channel noise factor of the unit finger pair at 1 GHz

.options sparse

* ideal bias at the tt operating point, the pmos well at its idle (VDD - 0.4 V)
vdd vdd 0 {vdd}
vg g 0 dc {vdd/2} ac 1
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}
vb b 0 {vdd - 0.4}
xn dn g 0 0 sg13_lv_nmos w=0.72u l=0.3u ng=1
xp dp g vdd b sg13_lv_pmos w=1.84u l=0.3u ng=2

* drain currents read as voltages on 1 ohm transresistances
hn qn 0 vdn 1
hp qp 0 vdp 1

* 1 kohm reference at the same temperature, so 4kT needs no temperature
vr r 0 0
rref r 0 1k
hr qr 0 vr 1

.control
op
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let gm_p = @n.xp.nsg13_lv_pmos[gm]
noise v(qn) vg lin 1 1e9 1e9
let s_n = onoise_spectrum^2
set plot_n = $curplot
noise v(qp) vg lin 1 1e9 1e9
let s_p = onoise_spectrum^2
set plot_p = $curplot
noise v(qr) vg lin 1 1e9 1e9
let four_kt = onoise_spectrum^2*1e3
let gamma_n = {$plot_n}.s_n/(four_kt*op1.gm_n)
let gamma_p = {$plot_p}.s_p/(four_kt*op1.gm_p)
print gamma_n gamma_p
.endc
.end
