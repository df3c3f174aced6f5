* padcap: worst in-band S11 against an ideal shunt cap at RFIN for the pad and its ESD

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sequencer lines, awake: BIAS_EN high at the logic supply and FAST_EN low, each through a
* logic cell's output resistance
vbias_en bias_en_drive 0 {dvdd}
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* 50 ohm port
vemf emf 0 dc 0 ac 1
rport emf rfin 50

* pad and ESD stand-in, stepped by alter in the control section
cpad rfin 0 0

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* 0 to 2 pF in 25 fF steps, one ac plot each, appended to padcap.raw
* padcap.txt takes the value read back from the device, in plot order
.control
set appendwrite
op
foreach value 0f 25f 50f 75f 100f 125f 150f 175f 200f 225f 250f 275f 300f 325f 350f 375f 400f 425f 450f 475f 500f 525f 550f 575f 600f 625f 650f 675f 700f 725f 750f 775f 800f 825f 850f 875f 900f 925f 950f 975f 1000f 1025f 1050f 1075f 1100f 1125f 1150f 1175f 1200f 1225f 1250f 1275f 1300f 1325f 1350f 1375f 1400f 1425f 1450f 1475f 1500f 1525f 1550f 1575f 1600f 1625f 1650f 1675f 1700f 1725f 1750f 1775f 1800f 1825f 1850f 1875f 1900f 1925f 1950f 1975f 2000f
  alter cpad = $value
  ac lin 95 2.39e9 2.50e9
  let readback = @cpad[capacitance]
  echo "cpad = $&readback" >> padcap.txt
  write padcap.raw v(rfin) v(emf) i(vemf)
end
.endc
.end
