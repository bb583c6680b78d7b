* lockup: release of VRES from above the clamp at -10 dBm into 100 kohm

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
* vpre = 1.75 V lies above the clamp level at ss_cold, so the shunt gate starts charged.
.param f=433e6 pin_dbm=-10 rload=100k vpre=1.75
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=3u tmax=100p
.param t100={tstop-100/f}

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
Cvout VOUT 0 10p
.ic v(VRES)={vpre}

* CONTROL
.save v(VRES) v(xdut.xlim.g) v(PG) v(VOUT)
.tran 0.1n {tstop} 0 {tmax}

* MEASURES
.meas tran vres_min_v min v(VRES) from=0 to={tstop}
.meas tran vres_end_v avg v(VRES) from={t100} to={tstop}
.meas tran gs_end_v avg v(xdut.xlim.g) from={t100} to={tstop}
.meas tran pg_end_v avg v(PG) from={t100} to={tstop}
.meas tran vout_end_v avg v(VOUT) from={t100} to={tstop}
.meas tran vres_1us_v find v(VRES) at=1u
.meas tran vres_2us_v find v(VRES) at=2u
.end
