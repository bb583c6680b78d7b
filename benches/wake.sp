* wake: wake-up at -6 dBm from 0 V into 39 kohm

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* KLU, as in wake_on; the CI of commit eec18ab gave the same t_pg as the default
* solver's run of 012d018 at every corner
.options klu

* PARAMETERS
* tstop runs past the 2 us limit so that a late PG is read as a figure (it rose at 3.25 us at
* ss_cold, docs/failures.md H13); a PG later than tstop finds no measure and fails. tmax is
* 120 ps, as in wake_on, because this bench judges PG and VOUT before it, not the conversion
* efficiency.
.param f=433e6 pin_dbm=-6 rload=39k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=4u tmax=120p

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
* Tag load with the largest decoupling allowed (10 pF)
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
* PG against VRES/2, and VOUT while PG is low
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
Bvpre vpre 0 V = v(pgr) < 0 ? v(VOUT) : 0

* CONTROL
* The run stops 50 ns after PG first rises, where every figure below has been read; a PG later
* than tstop leaves the run at tstop, finds no measure and fails.
.tran 0.1n {tstop} 0 {tmax} uic
.control
save v(VRES) v(PG) v(RDY) v(VOUT) v(vpre) v(pgr)
stop when v(pgr) > 0
run
let np = length(time)
if v(pgr)[np-1] > 0
  let tlast = time[np-1] + 50n
  delete all
  stop when time > $&tlast
  resume
end

* MEASURES
meas tran tpg when v(pgr)=0 rise=1
meas tran vres_at_pg_v find v(VRES) when v(pgr)=0 rise=1
meas tran vpre_max max v(vpre)
let t_pg_us = tpg*1e6
let vout_pre_pg_mv = vpre_max*1000
echo "t_pg_us = $&t_pg_us"
echo "vout_pre_pg_mv = $&vout_pre_pg_mv"
.endc
.end
