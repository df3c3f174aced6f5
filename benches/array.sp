* array: unit finger pair and loop figures at the bias point, for the error budget

.include cells/nerveless_lna.sp
.options sparse

* core with its own loop and divider; the main gate is driven from REF for A0
xcore g ref out outr sense nw nw ibias bias_en fast_en bias_off vdd 0 lna_core
xdivider vdd ref bias_off 0 lna_divider
vg g ref dc 0 ac 1
vinj sense outr dc 0 ac 0

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* mixer input load
xcl out 0 cap_cmim w=8.1u l=8.1u
xcs out nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* lone copies of the unit devices at the core's bias point (gates at REF, well at NW),
* on their own supply so that the core's supply current stays readable; pairs 2 nm apart
* give the length sensitivity
vlone vlone 0 {vdd}
vtn1 tn1 0 {vdd/2}
vtn2 tn2 0 {vdd/2}
vtp1 tp1 0 {vdd/2}
vtp2 tp2 0 {vdd/2}
xtn1 tn1 ref 0 0 sg13_lv_nmos w=0.72u l=0.300u ng=1
xtn2 tn2 ref 0 0 sg13_lv_nmos w=0.72u l=0.302u ng=1
xtp1 tp1 ref vlone nw sg13_lv_pmos w=1.84u l=0.300u ng=2
xtp2 tp2 ref vlone nw sg13_lv_pmos w=1.84u l=0.302u ng=2

* lone unit of the transconductor at its bias point (gate at REF, well at NW), with its drain held at
* VDD/2, for its admittances and drain noise at 2.44 GHz; the drain current is read on 1 ohm
* the unit's two devices are placed here as in lna_unit, because the model bench's netlist holds the
* extracted core and no lna_unit subcircuit
vgu gu ref dc 0 ac 0
vdu du 0 dc {vdd/2} ac 0
xgun du gu 0 0 sg13_lv_nmos w=0.72u l=0.3u ng=1
xgup du gu vlone nw sg13_lv_pmos w=1.84u l=0.3u ng=2
hu qu 0 vdu 1

* lone copies of the error amplifier's pair and mirror devices at half the 1 uA tail
iea1 eas 0 0.5u
vea1 ead 0 {vdd/2}
xea1 ead ref eas 0 sg13_lv_nmos w=10u l=1u ng=5
iea3 ead3 0 0.5u
xea3 ead3 ead3 vlone vlone sg13_lv_pmos w=1u l=2u ng=1

.control
op
let vdd = v(vdd)
let id_unit = @n.xtn1.nsg13_lv_nmos[ids]
let gm_n = @n.xtn1.nsg13_lv_nmos[gm]
let gm_p = @n.xtp1.nsg13_lv_pmos[gm]
let gds_n = @n.xtn1.nsg13_lv_nmos[gds]
let gds_p = @n.xtp1.nsg13_lv_pmos[gds]
let w_n = 0.72e-6
let l_n = 0.3e-6
let w_p = 1.84e-6
let l_p = 0.3e-6
let sl_n = -(i(vtn2) - i(vtn1))/(i(vtn1)*2e-9)
let sl_p = -(i(vtp2) - i(vtp1))/(i(vtp1)*2e-9)
let n_main = 8
let n_rep = 6
let ea_w1 = 10e-6
let ea_l1 = 1e-6
let ea_w3 = 1e-6
let ea_l3 = 2e-6
let ea_gm1 = @n.xea1.nsg13_lv_nmos[gm]
let ea_gm3 = @n.xea3.nsg13_lv_pmos[gm]
* estimate: sigma(R)/R of a 1 um x 460 um rppd body from the card's 1.5 % um scaling
let div_sigma_r = 0.015/sqrt(460)
let sys_ea = v(outr) - v(ref)
let sys_rep = v(out) - v(outr)
let sys_div = v(ref) - vdd/2
* supply power less the main and replica units, taken as 14 lone units
let other_power = (-i(vdd) - (n_main + n_rep)*id_unit)*vdd
let nwell = v(nw)
* dc current into G, which the bias resistor turns into a gate offset in the circuit
let i_gate = -i(vg)
print vdd id_unit gm_n gm_p gds_n gds_p w_n l_n w_p l_p sl_n sl_p n_main n_rep
print ea_w1 ea_l1 ea_w3 ea_l3 ea_gm1 ea_gm3 div_sigma_r sys_ea sys_rep sys_div other_power
print i_gate

* main dc gain from the gate
ac lin 1 10 10
let a0 = abs(v(out))
print a0

* dc loop gain at the sense input, and the error it corrects
alter @vg[acmag] = 0
alter @vinj[acmag] = 1
ac lin 1 10 10
let loop_gain = abs(v(outr)/v(sense))
let plant = abs(v(outr)/v(nw))
let sys_loop = plant*(op1.vdd - op1.nwell)
print loop_gain sys_loop

* gate side of the core at 2.44 GHz: main stage with its miller part, and the shunt
alter @vinj[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 2.44e9 2.44e9
let ygate = -i(vg)
let c_gate_ff = imag(ygate)/(2*pi*2.44e9)*1e15
let r_gate_kohm = 1e-3/real(ygate)
print c_gate_ff r_gate_kohm

* transconductor unit at 2.44 GHz: gate and transfer admittance with the drain held, its drain noise,
* then its drain admittance
alter @vg[acmag] = 0
alter @vgu[acmag] = 1
ac lin 1 2.44e9 2.44e9
set plot_unit = $curplot
let w0 = 2*pi*2.44e9
let unit_gm_rf = abs(real(i(vdu)))
let unit_c_in = imag(-i(vgu))/w0
let unit_c_gd = abs(imag(i(vdu)))/w0
noise v(qu) vgu lin 1 2.44e9 2.44e9
let unit_noise = onoise_spectrum^2
set plot_noise = $curplot
alter @vgu[acmag] = 0
alter @vdu[acmag] = 1
ac lin 1 2.44e9 2.44e9
let unit_g_out = real(-i(vdu))
let unit_c_out = imag(-i(vdu))/(2*pi*2.44e9)
let unit_gm_rf = {$plot_unit}.unit_gm_rf
let unit_c_in = {$plot_unit}.unit_c_in
let unit_c_gd = {$plot_unit}.unit_c_gd
let unit_noise = {$plot_noise}.unit_noise
print unit_gm_rf unit_c_in unit_c_gd unit_noise unit_g_out unit_c_out

* transconductor's passives, as drawn in gm_coupling and nerveless_gm, with the switch load
let n_gm = 14
let gm_cc = 1.2e-12
let gm_c_gate_wire = 6e-15
let gm_co = 2e-12
let gm_c_gout_wire = 2e-15
let r_switch = 100
let c_switch = 64e-15
let r_gm_divider = 240e3
print n_gm gm_cc gm_c_gate_wire gm_co gm_c_gout_wire r_switch c_switch r_gm_divider
.endc
.end
