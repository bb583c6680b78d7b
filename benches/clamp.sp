* clamp: 0 dBm output with no load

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
* figures read as under the default solver, its settling and power checks within 0.007 (% and dB).
.options klu

* PARAMETERS
* rload = 1 Tohm stands for no load
.param f=433e6 pin_dbm=0 rload=1e12 vpre=1.5
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=2u tmax=100p
.param t100={tstop-100/f} t200={tstop-200/f} t10={tstop-10/f}

* LOAD BENCH BODY
.include "benches/load.inc"
.end
