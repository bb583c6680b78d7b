* clamp: output at 0 dBm with no load (row clamp)
* Figure vres_max_v: the highest VRES over the final 100 RF cycles. The load is 1 Tohm (none); the
* operating point starts the limiter settled at vpre, so the run covers its settling from there
* (run length tstop, recorded in the review table); RF turn-on from lower starts is the startup bench's.

* Include
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* Parameters
.param f=433e6 pin_dbm=0 rload=1e12 vpre=1.5
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=2u tmax=100p
.param t100={tstop-100/f} t200={tstop-200/f} t10={tstop-10/f}

* Sources, DUT, Control and Measures: the load benches' shared body.
.include "benches/load.inc"
.end
