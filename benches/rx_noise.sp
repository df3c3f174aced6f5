* rx_noise: noise figure of the front end at 2.44 GHz, read as the current in the switch load

.include cells/nerveless_rx.sp
.options sparse

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 {vdd}
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* the port resistor is noiseless, so the corner temperature never enters the source noise
vemf emf 0 dc 0 ac 1
rport emf rfin 50 noisy=0

* switch load, its resistor noiseless because that noise belongs to the mixer
* no instance parameter silences the kit's rppd (an r3_cmc model), so rload is a plain resistor
* altered to the value of a reference rppd of the same size at this corner. The rppd's end
* capacitance to the substrate (under 1 fF against 64 fF at OUT) is left out.
xcl out 0 cap_cmim w=5.75u l=5.75u
rload out nl 100 noisy=0
vload nl 0 0

* .noise needs a voltage: 1 V per ampere of load current
hload iload 0 vload 1

* reference rppd with 1 mV across it, whose noise stays in its own loop
vreference reference 0 1m
xrreference reference reference_return 0 rppd w=5u l=1.65u
vreturn reference_return 0 0

.control
op
let rload_ohm = 1m/i(vreturn)
alter rload = rload_ohm
print rload_ohm

ac lin 3 2.43e9 2.45e9
noise v(iload) vemf lin 3 2.43e9 2.45e9 1

* the poly resistors' own densities (lna Rg, Rgm, both dividers) go with the output noise, so
* the post step can see that .noise still counts them
setplot ac1
write rx_noise.raw v(iload) v(emf)
set appendwrite
setplot noise1
write rx_noise.raw onoise_spectrum onoise_n.xdut.xcoupling.xrg.nr1 onoise_n.xdut.xgm.xcoupling.xrg.nr1 onoise_n.xdut.xdivider.xrt.nr1 onoise_n.xdut.xdivider.xrb.nr1 onoise_n.xdut.xgm.xdivider.xrt.nr1 onoise_n.xdut.xgm.xdivider.xrb.nr1
.endc
.end
