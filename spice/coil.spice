* coil model, outside the drawn core

.subckt coil p n
* 10 nH, q of 10 at 854.3 MHz
lcoil p mid 10n
rloss mid n 5.37
* winding capacitance
cwinding p n 20f
.ends coil
