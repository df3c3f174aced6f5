* pnp: vertical pnp of the forward-biased p+ sources in the array's n-well

* emitter on VDD, base on NW at the forward bias below it, collector on the substrate
vdd vdd 0 {vdd}
vidle vdd nwidle {idle_forward_bias_v}
vdeep vdd nwdeep {deep_forward_bias_v}
vcidle cidle 0 0
vcdeep cdeep 0 0
xidle cidle nwidle vdd pnpMPA a={emitter_area_um2*1e-12} p={emitter_perimeter_um*1e-6} ac={well_area_um2*1e-12} pc={well_perimeter_um*1e-6}
xdeep cdeep nwdeep vdd pnpMPA a={emitter_area_um2*1e-12} p={emitter_perimeter_um*1e-6} ac={well_area_um2*1e-12} pc={well_perimeter_um*1e-6}

.control
op
let pnp_substrate_current_na_idle = i(vcidle)*1e9
let pnp_substrate_current_na_deep = i(vcdeep)*1e9
print pnp_substrate_current_na_idle pnp_substrate_current_na_deep
.endc
.end
