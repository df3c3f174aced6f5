* nerveless_gm: the mixer's transconductor with its gate bias and output coupling

.include gm_coupling.sp
.include gm_array.sp
.include lna_divider.sp

.subckt nerveless_gm IN OUT NW BIAS_OFF VDDG VSS

xcoupling IN GG REFG VSS gm_coupling
xarray GG GOUT NW VDDG VSS gm_array

* gate bias from a divider of its own on VDDG, never from the lna's REF: RFOUT would reach REF
* through Cc and Rgm, and the replica would feed it back against the well path, so the shared
* loop oscillates; its header takes BIAS_OFF, so GG falls to VSS in power-down
xdivider VDDG REFG BIAS_OFF VSS lna_divider

* output coupling, 2 pF against the switch load; bottom plate on OUT, where its plate load
* joins the switches' capacitance
xco GOUT OUT cap_cmim w=36.5u l=36.5u

* GOUT from the array to Co, about 20 um, and Co's bottom plate
xw1 GOUT VSS cparasitic c=2f
xw2 OUT VSS cparasitic c=14f
.ends nerveless_gm
