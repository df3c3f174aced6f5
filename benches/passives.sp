* passives: admittances of the match, coupling, divider and mixer load, for the model

.include cells/nerveless_lna.sp

* each block alone, every port driven by a voltage source at its bias point
xmatch pa pm 0 lna_match
va1 pa 0 dc 0 ac 0
va2 pm 0 dc 0 ac 0

xcoupling cm cg cr 0 lna_coupling
vc1 cm 0 dc 0 ac 0
vc2 cg 0 dc {vdd/2} ac 0
vc3 cr 0 dc {vdd/2} ac 0

xdivider dsupply dref bias_off 0 lna_divider
* header gate low, as when awake
vd3 bias_off 0 0
vd1 dsupply 0 dc {vdd}
vd2 dref 0 dc {vdd/2} ac 0

* mixer input load
xcl lrf 0 cap_cmim w=8.1u l=8.1u
xcs lrf lnm cap_cmim w=36.5u l=36.5u
xrl lnm 0 0 rppd w=1u l=7.5u
vl lrf 0 dc {vdd/2} ac 0

.control
op

* match: both ports at 2.44 GHz, and the shunt branch at 100 MHz where its plate loads are small
alter @va1[acmag] = 1
ac lin 1 2.44e9 2.44e9
let match_y11_re = real(-i(va1))
let match_y11_im = imag(-i(va1))
let match_y21_re = real(-i(va2))
let match_y21_im = imag(-i(va2))
print match_y11_re match_y11_im match_y21_re match_y21_im
alter @va1[acmag] = 0
alter @va2[acmag] = 1
ac lin 1 2.44e9 2.44e9
let match_y12_re = real(-i(va1))
let match_y12_im = imag(-i(va1))
let match_y22_re = real(-i(va2))
let match_y22_im = imag(-i(va2))
print match_y12_re match_y12_im match_y22_re match_y22_im
ac lin 1 100e6 100e6
let match_low_y12_re = real(-i(va1))
let match_low_y12_im = imag(-i(va1))
let match_low_y22_re = real(-i(va2))
let match_low_y22_im = imag(-i(va2))
print match_low_y12_re match_low_y12_im match_low_y22_re match_low_y22_im
alter @va2[acmag] = 0

* coupling: one column of its three-node matrix for each driven node (M, G, REF)
alter @vc1[acmag] = 1
ac lin 1 2.44e9 2.44e9
let coupling_y11_re = real(-i(vc1))
let coupling_y11_im = imag(-i(vc1))
let coupling_y21_re = real(-i(vc2))
let coupling_y21_im = imag(-i(vc2))
let coupling_y31_re = real(-i(vc3))
let coupling_y31_im = imag(-i(vc3))
print coupling_y11_re coupling_y11_im coupling_y21_re coupling_y21_im coupling_y31_re coupling_y31_im
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac lin 1 2.44e9 2.44e9
let coupling_y12_re = real(-i(vc1))
let coupling_y12_im = imag(-i(vc1))
let coupling_y22_re = real(-i(vc2))
let coupling_y22_im = imag(-i(vc2))
let coupling_y32_re = real(-i(vc3))
let coupling_y32_im = imag(-i(vc3))
print coupling_y12_re coupling_y12_im coupling_y22_re coupling_y22_im coupling_y32_re coupling_y32_im
alter @vc2[acmag] = 0
alter @vc3[acmag] = 1
ac lin 1 2.44e9 2.44e9
let coupling_y13_re = real(-i(vc1))
let coupling_y13_im = imag(-i(vc1))
let coupling_y23_re = real(-i(vc2))
let coupling_y23_im = imag(-i(vc2))
let coupling_y33_re = real(-i(vc3))
let coupling_y33_im = imag(-i(vc3))
print coupling_y13_re coupling_y13_im coupling_y23_re coupling_y23_im coupling_y33_re coupling_y33_im
* the bias resistor at 1 kHz, where its body capacitance is out of the way
ac lin 1 1e3 1e3
let coupling_low_y23_re = real(-i(vc2))
print coupling_low_y23_re
alter @vc3[acmag] = 0

* divider at REF and the mixer load at RFOUT, one port each
alter @vd2[acmag] = 1
alter @vl[acmag] = 1
ac lin 1 2.44e9 2.44e9
let divider_y_re = real(-i(vd2))
let divider_y_im = imag(-i(vd2))
let load_y_re = real(-i(vl))
let load_y_im = imag(-i(vl))
print divider_y_re divider_y_im load_y_re load_y_im
.endc
.end
