* lna_match: L-section input match, series cap_cmim from the port, shunt inductor at M

.subckt lna_match RFIN M VSS

* series cap, 256 fF: with lm it centres the match between the cap extremes (ss_cold and ff_hot)
xc1 RFIN M cap_cmim w=13.0u l=13.0u

* shunt inductor, lumped (the kit has no inductor model)
* 11.4 nH with its series loss for Q = 10 at 2.44 GHz, 2*pi*2.44G*11.4n/10 = 17.48 ohm
lm M nl 11.4n
rm nl VSS 17.48

* plate and pad-route wire loads
xw1 RFIN VSS cparasitic c=12f
xw2 M VSS cparasitic c=8f
.ends lna_match
