* lna_core: the drawn core, array with its gate shunt and the error amplifier

.include lna_array.sp
.include lna_erramp.sp
.include lna_receiver.sp

.subckt lna_core G REF RFOUT OUTR SENSE CTRL NW IBIAS BIAS_EN FAST_EN BIAS_OFF VDD VSS

xarray G REF RFOUT OUTR NW VDD VSS lna_array

* gate shunt, 31 fF of nmos in inversion at VDD/2, so that the gate side reaches the 100 fF that
* holds the match's loaded q at the cap corners: 91 fF at G with the main stage and its miller
* part (array bench, extracted, tt), about 101 fF with the coupling plate and the gate feed;
* mos, so that it does not follow the cap corner
xcg VSS G VSS VSS sg13_lv_nmos w=9u l=0.3u ng=5

* OUTR and SENSE, CTRL and NW are joined one level up, so a probe can break or read them
xerramp REF SENSE CTRL IBIAS bias_on BIAS_OFF VDD VSS lna_erramp

* power-down and fast-charge enables; BIAS_OFF also gates the divider's header
xbias_en BIAS_EN BIAS_OFF bias_on VDD VSS lna_receiver
xfast_en FAST_EN fast_off fast_on VDD VSS lna_receiver

* bypass across Rg while REF and G charge together: a transmission gate, because both sit near
* mid-rail; 27 kohm at ss_cold (switches run of runs/bias.toml) against about 400 kohm of Rg, so
* G follows REF with 27 kohm into about 2.1 pF, 60 ns; small, so the step it leaves at RFOUT when
* it opens stays 1.6 to 2.5 mV (wake bench, kick_mv)
* its nmos drain on G forward-biases when G swings below VSS, which only a tone well above the
* input rating reaches
xbn G fast_on REF VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbp G fast_off REF VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends lna_core
