* wake_on: wake-up at -6 dBm run on until the switch has closed

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* KLU: the first 1.5 us at tt gave the default solver's highest VRES to seven digits, 16% faster
.options klu

* PARAMETERS
* tstop covers a PG as late as 4 us (3.46 us at ss_cold, docs/failures.md H13), the closing
* (1 us) and 5 us beyond; the run stops earlier, 5.05 us after the closing. tmax is 120 ps,
* not 100 ps, because this bench judges PG and the sag of VRES, not the conversion efficiency.
.param f=433e6 pin_dbm=-6 rload=39k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=11u tmax=120p

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
* Tag load with the largest decoupling allowed (10 pF)
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
* PG against VRES/2
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
* Ramps once PG has risen
Bseen 0 seen I = v(pgr) > 0 ? 1e-6 : 0
Cseen seen 0 1p
Rseen seen 0 1e15
* Closed, VOUT within 50 mV of VRES
Bclosed closed 0 V = (v(pgr) > 0 && v(VRES) - v(VOUT) < 0.05) ? 1 : 0
* PG low after it had risen
Bfallen fallen 0 V = (v(seen) > 0.01 && v(pgr) < 0) ? 1 : 0
* VRES after PG
Bvafter vafter 0 V = v(seen) > 0.01 ? v(VRES) : 5

* CONTROL
* The run stops 5.05 us after the switch has closed, or at tstop if it never closes (then the
* closing finds no measure and fails).
.tran 0.1n {tstop} 0 {tmax} uic
.control
save v(VRES) v(PG) v(VOUT) v(closed) v(fallen) v(vafter) v(pgr)
stop when v(closed) > 0.5
run
let np = length(time)
if v(closed)[np-1] > 0.5
  let tlast = time[np-1] + 5.05u
  delete all
  stop when time > $&tlast
  resume
end

* MEASURES
let np = length(time)
let tend = time[np-1]
meas tran tpg when v(pgr)=0 rise=1
meas tran tclosed when v(closed)=0.5 rise=1
meas tran pg_falls max v(fallen)
meas tran vres_min_after_pg_v min v(vafter)
let t_close_us = (tclosed-tpg)*1e6
let tail_us = (tend-tclosed)*1e6
let vout_gap_end_mv = (v(VRES)[np-1]-v(VOUT)[np-1])*1000
echo "t_close_us = $&t_close_us"
echo "tail_us = $&tail_us"
echo "vout_gap_end_mv = $&vout_gap_end_mv"
.endc
.end
