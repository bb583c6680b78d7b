* sens: output at -10 dBm into 100 kohm at the reservoir (row vres_10dbm)
* Figure vres_v: the mean of VRES over the final 100 RF cycles.

* Include
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* Parameters
.param f=433e6 pin_dbm=-10 rload=100k vpre=1.55
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=4.6u tmax=50p
.param t100={tstop-100/f} t200={tstop-200/f} t10={tstop-10/f}

* Sources, DUT, Control and Measures: the load benches' shared body.
.include "benches/load.inc"
.end
