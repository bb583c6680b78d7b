* ramp: VRES ramped up and down with RF off and PD undriven

* INCLUDE
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* Gear, trtol 1 and chgtol 0.01 fC, as in ramp_mc: with the default step control a long step
* across the level's trip on the 1 V/ms fall switched the RDY latch at tt (RDY released at
* 0.809 V; with this control 0.360 V; docs/failures.md, H23, H28). KLU: on the sens deck at tt
* (its first 0.6 us) the same iterations and figures to seven digits as the default solver.
.options method=gear trtol=1 chgtol=1e-17 klu

* PARAMETERS
* rate in V/s
.param rate=1e3 vtop=1.5 thold=20u
.param tramp={vtop/rate}
.param t1={tramp} t2={tramp+thold} t3={2*tramp+thold} tstop={2*tramp+2*thold}

* SOURCES
* Up to vtop, hold, down to 0 V, hold
Vres VRES 0 pwl(0 0 {t1} {vtop} {t2} {vtop} {t3} 0 {tstop} 0)
Vrfp RFP 0 0
Vrfn RFN 0 0

* DUT
* PD is left undriven, so the switch's leaker must hold it low.
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
* VRES wherever PG is above VRES/2, else 5 V. The 1 mV floor stops 0 V against 0 V from reading
* as high at the first and last points.
Bpghi pghi 0 V = (v(PG) > 0.5*v(VRES) && v(VRES) > 1m) ? v(VRES) : 5
* PG and RDY against VRES/2
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
Brdr rdr 0 V = v(VRES) > 1m ? v(RDY) - 0.5*v(VRES) : -1
* A second rise of PG or RDY, read from VRES = 0.3 V as in the restart bench: each latch ramps
* once its signal has been high, the next once it has fallen after that
Bq q 0 V = (v(VRES) > 0.3 && v(PG) > 0.5*v(VRES)) ? 1 : 0
Br r 0 V = (v(VRES) > 0.3 && v(RDY) > 0.5*v(VRES)) ? 1 : 0
Bqs 0 qs I = v(q) > 0.5 ? 1e-6 : 0
Cqs qs 0 1p
Rqs qs 0 1e15
Bqf 0 qf I = (v(qs) > 0.01 && v(q) < 0.5) ? 1e-6 : 0
Cqf qf 0 1p
Rqf qf 0 1e15
Bqa qa 0 V = (v(qf) > 0.01 && v(q) > 0.5) ? 1 : 0
Brs 0 rs I = v(r) > 0.5 ? 1e-6 : 0
Crs rs 0 1p
Rrs rs 0 1e15
Brf 0 rf I = (v(rs) > 0.01 && v(r) < 0.5) ? 1e-6 : 0
Crf rf 0 1p
Rrf rf 0 1e15
Bra ra 0 V = (v(rf) > 0.01 && v(r) > 0.5) ? 1 : 0

* CONTROL
.save v(VRES) v(PG) v(RDY) v(PD) v(pghi) v(pgr) v(rdr) v(qs) v(rs) v(qa) v(ra)
.tran {tstop/20000} {tstop} 0 {tstop/4000}

* MEASURES
.meas tran trise when v(pgr)=0 rise=1
.meas tran vrise_v find v(VRES) when v(pgr)=0 rise=1
.meas tran pg_high_vmin_v min v(pghi) from=0 to={tstop}
.meas tran rdy_hold_ratio find par('v(RDY)/v(VRES)') at={t2}
.meas tran pd_hold_v find v(PD) at={t2}
.meas tran rdy_release_v find v(VRES) when v(rdr)=0 fall=1 td={t2}
.meas tran pg_again max v(qa) from=0 to={tstop}
.meas tran rdy_again max v(ra) from=0 to={tstop}
.end
