* lo chain: vco with its array, coil, divider and the wire loads between them
.include coil.spice

.subckt lochain vdd_vco vdd_div vss code3 code2 code1 code0 vbn lo_p lo_n lo_div4
xvco vdd_vco vss lo_p lo_n code3 code2 code1 code0 vbn vco
xcoil lo_p lo_n coil
xdivider vdd_div vss lo_p lo_n vbn lo_div4 divider

* wire loads to the mixer and the controller
xwire_lo_p lo_p vss cparasitic c=30f
xwire_lo_n lo_n vss cparasitic c=30f
xwire_div lo_div4 vss cparasitic c=10f
.ends lochain
