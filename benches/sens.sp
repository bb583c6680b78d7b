* sens: output at -10 dBm into 100 kohm

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* PARAMETERS
* VRES and the stage nodes start near their settled level (1.70 V), because at ss_cold the output
* settles with a time constant of about 4 us. The preset stays below the limiter's target of
* 1.73 V or more, so the shunt starts off.
.param f=433e6 pin_dbm=-10 rload=100k vpre=1.70
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=4.6u tmax=100p
.param t100={tstop-100/f} t200={tstop-200/f} t10={tstop-10/f}

* LOAD BENCH BODY
.include "benches/load.inc"

* Stage nodes at their share of the preset
.ic v(xdut.xmult.P1)={vpre/3} v(xdut.xmult.Q1)={vpre/3} v(xdut.xmult.P2)={2*vpre/3} v(xdut.xmult.Q2)={2*vpre/3}
.ic v(xdut.xmult.X1)={vpre/6} v(xdut.xmult.Y1)={vpre/6} v(xdut.xmult.X2)={vpre/2} v(xdut.xmult.Y2)={vpre/2}
.ic v(xdut.xmult.X3)={5*vpre/6} v(xdut.xmult.Y3)={5*vpre/6}
.end
