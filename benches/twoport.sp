* twoport: lna_core between G and RFOUT at 2.44 GHz with the loop closed, for the model

.include cells/nerveless_lna.sp

* the core joined as in nerveless_lna, with the top-level wire loads and REF from the divider
xcore g ref rfout outr outr nw nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdd ref bias_off 0 lna_divider

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* REF is held at ac ground, so the two-port is that of G and RFOUT alone
cref ref 0 1

* port 1: G on the dc level of REF, as Rg leaves it
vg g ref dc 0 ac 0

* port 2: RFOUT stays free at dc behind 1 F and sees a noiseless 1 kohm at 2.44 GHz
cout rfout p2 1
vout p2 p3 dc 0 ac 0
rterm p3 0 1k noisy=0

.control
op
let nw_v = v(nw)
let rfout_v = v(rfout)
print nw_v rfout_v

* two drives give the port voltages and currents, from which the model solves y
alter @vg[acmag] = 1
ac lin 1 2.44e9 2.44e9
let a_v1_re = real(v(g) - v(ref))
let a_v1_im = imag(v(g) - v(ref))
let a_v2_re = real(v(rfout))
let a_v2_im = imag(v(rfout))
let a_i1_re = real(-i(vg))
let a_i1_im = imag(-i(vg))
let a_i2_re = real(-i(vout))
let a_i2_im = imag(-i(vout))
print a_v1_re a_v1_im a_v2_re a_v2_im a_i1_re a_i1_im a_i2_re a_i2_im
alter @vg[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 2.44e9 2.44e9
let b_v1_re = real(v(g) - v(ref))
let b_v1_im = imag(v(g) - v(ref))
let b_v2_re = real(v(rfout))
let b_v2_im = imag(v(rfout))
let b_i1_re = real(-i(vg))
let b_i1_im = imag(-i(vg))
let b_i2_re = real(-i(vout))
let b_i2_im = imag(-i(vout))
print b_v1_re b_v1_im b_v2_re b_v2_im b_i1_re b_i1_im b_i2_re b_i2_im
alter @vout[acmag] = 0

* output noise with G shorted by vg, into the noiseless termination
noise v(rfout) vg lin 1 2.44e9 2.44e9
let out_noise_v2 = onoise_spectrum^2
print out_noise_v2
let term_ohm = @rterm[resistance]
print term_ohm
.endc
.end
