* pd_toggle: PD asserted and released at VRES = 1.4 V and 1.1 V

* INCLUDE
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* PARAMETERS
.param tstop=170u

* SOURCES
* VRES at 1.4 V, then at 1.1 V from 90 us, above the falling threshold
Vres VRES 0 pwl(0 0 10u 1.4 80u 1.4 90u 1.1 170u 1.1)
* PD pulses from 40 to 60 us and from 120 to 140 us
Vpd PD 0 pwl(0 0 40u 0 40.01u 1.4 60u 1.4 60.01u 0 120u 0 120.01u 1.1 140u 1.1 140.01u 0)
Vrfp RFP 0 0
Vrfn RFN 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
Bpgr pgr 0 V = v(PG)/max(v(VRES), 0.1)

* CONTROL
.save v(VRES) v(PG) v(RDY) v(PD) v(VOUT) v(pgr)
.tran 2n {tstop} 0 20n

* MEASURES
* PG while PD is high, from 0.5 us after it rose
.meas tran pg_pd_1 max v(pgr) from=40.5u to=60u
.meas tran pg_pd_2 max v(pgr) from=120.5u to=140u
.meas tran pg_during_pd_max param='max(pg_pd_1, pg_pd_2)'
* PG in the first 0.5 us after each release
.meas tran pg_early_1 max v(pgr) from=60.01u to=60.51u
.meas tran pg_early_2 max v(pgr) from=140.01u to=140.51u
.meas tran pg_early_max param='max(pg_early_1, pg_early_2)'
* PG in the last 10 us before each next event
.meas tran pg_back_1 min v(pgr) from=70u to=80u
.meas tran pg_back_2 min v(pgr) from=110u to=120u
.meas tran pg_back_3 min v(pgr) from=160u to=170u
.meas tran pg_back_min param='min(pg_back_1, min(pg_back_2, pg_back_3))'
.meas tran rdy_min_ratio min par('v(RDY)/v(VRES)') from=20u to={tstop}
* VOUT at the end of each PD pulse
.meas tran vout_pd_1 find par('v(VOUT)/v(VRES)') at=60u
.meas tran vout_pd_2 find par('v(VOUT)/v(VRES)') at=140u
.meas tran vout_pd_max_ratio param='max(vout_pd_1, vout_pd_2)'
.end
