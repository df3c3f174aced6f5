* switches: on-resistance of the divider header and the G to REF bypass, and the enable pull-down's current

* divider header, 1 mV across from VDD
vdd vdd 0 {vdd}
vheader header 0 {vdd-1m}
xheader header 0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* bypass transmission gate at mid-rail, where both of its devices are weakest
vmid mid 0 {vdd/2}
vmid2 mid2 0 {vdd/2-1m}
xbn mid vdd mid2 0 sg13_lv_nmos w=1u l=0.13u ng=1
xbp mid 0 mid2 vdd sg13_lv_pmos w=2u l=0.13u ng=1

* enable pull-down with its line driven to the logic supply
vline line 0 {dvdd}
xpd line vdd 0 0 sg13_lv_nmos w=0.15u l=10u ng=1

.control
op
let header_ohm = 1m/abs(i(vheader))
let bypass_kohm = 1m/abs(i(vmid2))/1e3
let pulldown_ua = abs(i(vline))*1e6
print header_ohm bypass_kohm pulldown_ua
.endc
.end
