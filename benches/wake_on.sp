* wake_on: wake-up run on past power-good until the switch has closed (review R2, a second review's case 1)
* As the wake bench (RF on at -6 dBm from 0 V, 39 kohm at VRES, VOUT with 10 pF, the largest
* VOUT capacitance the macro is specified for, and 1 Mohm), run long enough for the switch to
* close fully and 5 us beyond (tstop = 8 us: PG within 2 us, the switch closed within 1 us of it,
* then 5 us). The step limit is 120 ps (19 points a cycle, against 100 ps in the load benches): this
* bench judges PG and the sag of VRES, not the conversion efficiency. PG is read against VRES/2,
* its logic line, from VRES = 0. Figures: t_close_us,
* PG rising to VOUT within 50 mV of VRES; pg_falls (1 if PG fell at any time after it first rose);
* vres_min_after_pg_v, the lowest VRES after PG; vout_gap_end_mv, VRES - VOUT at the end.

* Include
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* Parameters
.param f=433e6 pin_dbm=-6 rload=39k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=8u tmax=120p

* Sources
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
* Bench logic (ideal): seen ramps once PG has risen and never falls back; closed is 1 while PG
* is high and VOUT is within 50 mV of VRES; fallen is 1 while PG is low after it had risen.
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
Bseen 0 seen I = v(pgr) > 0 ? 1e-6 : 0
Cseen seen 0 1p
Rseen seen 0 1e15
Bclosed closed 0 V = (v(pgr) > 0 && v(VRES) - v(VOUT) < 0.05) ? 1 : 0
Bfallen fallen 0 V = (v(seen) > 0.01 && v(pgr) < 0) ? 1 : 0
Bvafter vafter 0 V = v(seen) > 0.01 ? v(VRES) : 5

* Control
.save v(VRES) v(PG) v(VOUT) v(closed) v(fallen) v(vafter) v(pgr)
.tran 0.1n {tstop} 0 {tmax} uic

* Measures
.meas tran tpg when v(pgr)=0 rise=1
.meas tran tclosed when v(closed)=0.5 rise=1
.meas tran t_close_us param='(tclosed-tpg)*1e6'
.meas tran tail_us param='(tstop-tclosed)*1e6'
.meas tran pg_falls max v(fallen) from=0 to={tstop}
.meas tran vres_min_after_pg_v min v(vafter) from=0 to={tstop}
.meas tran vout_gap_end_mv find par('(v(VRES)-v(VOUT))*1000') at={tstop}
.end
