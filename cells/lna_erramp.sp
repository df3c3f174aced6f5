* lna_erramp: 5T OTA and Miller-compensated common-source stage driving the shared n-well

.subckt lna_erramp REF SENSE CTRL IBIAS BIAS_ON BIAS_OFF VDD VSS

* bias diode for the 1 uA bench current
xmb IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* tail, 1:1 from IBIAS
xmt tail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* input pair, W/L = 10 puts 0.5 uA deep in weak inversion, so VGS stays near 0.3 V
* and the tail keeps 0.28 V at ss_cold; 10 um2 each holds the offset near 2 mV
* SENSE is on the output side of the mirror, the inverting input
* each side is four 2.5 um units for the common-centroid layout (ABBA over BAAB)
xm1a d1 REF tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm1b d1 REF tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm1c d1 REF tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm1d d1 REF tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm2a x SENSE tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm2b x SENSE tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm2c x SENSE tail VSS sg13_lv_nmos w=2.5u l=1u ng=1
xm2d x SENSE tail VSS sg13_lv_nmos w=2.5u l=1u ng=1

* mirror load, long for gain and offset
xm3 d1 d1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xm4 x d1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* second stage, 20 x the mirror's W/L for 10 uA at the same VSG (no systematic offset)
xm6 CTRL x VDD VDD sg13_lv_pmos w=20u l=2u ng=10

* current-sink load, 10 uA: bounds the n-well junction current, also during power-up;
* the deep end of the well range is where the junction takes 2.5 uA of it
xm7 CTRL IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=10

* miller compensation, 2 pF with a 12 kohm rppd nulling resistor: at least 2/gm6 at the
* lowest second-stage current (7.5 uA at the deep end), and small enough that its zero
* sits above the 3 MHz crossover instead of flattening the loop gain below it
xcm x nz cap_cmim w=36.5u l=36.5u
xrz nz CTRL VSS rppd w=0.5u l=22.8u

* well decoupling to VDD, 1 pF against 5 fF of main drain-to-well capacitance (ac run at tt), keeps the
* RF swing off the body; it is most of the well pole, which sits above the 3 MHz crossover
xcw CTRL VDD cap_cmim w=26u l=26u

* power-down: the mirror line to VSS turns tail and sink off, the first stage output to VDD
* turns the second stage off, and CTRL to VDD leaves the well without forward bias; each
* carries leakage alone, so each is small, and the first-stage switch long because its
* leakage into x when awake acts as an input offset
xsi IBIAS BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsx x BIAS_ON VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xsc CTRL BIAS_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends lna_erramp
