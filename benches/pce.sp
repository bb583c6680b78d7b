* pce: PCE at -6 dBm into 39 kohm

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* KLU: a third of the default solver's factor time; in the CI of commit e3c04bd this bench's
* figures read as under the default solver, to 0.1%.
.options klu

* PARAMETERS
.param f=433e6 pin_dbm=-6 rload=39k vpre=1.5
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=2u tmax=100p
.param t100={tstop-100/f} t200={tstop-200/f} t10={tstop-10/f}

* LOAD BENCH BODY
.include "benches/load.inc"
.end
