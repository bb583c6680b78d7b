* ramp_mc: VRES ramped up and down through a source resistance, RF off

* INCLUDE
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* trtol 1 and chgtol 0.01 fC: with the defaults a step of a few hundred ns, taken where nothing
* moves, can switch the logic's fF nodes all at once and land a latch in either state.
.options method=gear trtol=1 chgtol=1e-17 klu

* PARAMETERS
* rate in V/s. The ramp stops at 1.3 V, below the limiter's clamp, holds, and falls to 0.6 V,
* below the lowest falling threshold allowed and above RDY's release. The step limit is 2 mV of
* the ramp: against 1 mV, tt sample 1 took 13% less time and PG's edges moved by 0.1 mV at most.
.param rate=1e3 rsrc=100 vtop=1.3 vlow=0.6 thold=50u
.param t1={vtop/rate} t2={t1+thold} t3={t2+(vtop-vlow)/rate} tstop={t3+thold}

* SOURCES
Vsrc src 0 pwl(0 0 {t1} {vtop} {t2} {vtop} {t3} {vlow} {tstop} {vlow})
Rsrc src VRES {rsrc}
* RF off: the L-match's lines returned to VSS through the balun
Lp 0 lp {lser_split}
Rlp lp RFP {6.283185307179586*433e6*lser_split/30}
Ln 0 ln {lser_split}
Rln ln RFN {6.283185307179586*433e6*lser_split/30}
Csh RFP RFN {csh_split}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
* PG and RDY against VRES/2, from VRES = 0.3 V, below which no logic runs
Bq q 0 V = (v(VRES) > 0.3 && v(PG) > 0.5*v(VRES)) ? 1 : 0
Br r 0 V = (v(VRES) > 0.3 && v(RDY) > 0.5*v(VRES)) ? 1 : 0
* 1 until the end of the hold at the top
Btop top 0 V = time < {t2} ? 1 : 0

* CONTROL
.tran {tstop/1e6} {tstop} 0 {tstop/1000} uic
.control
set num_threads=1
save v(VRES) v(q) v(r) v(top) v(Xdut.Xlim.R2)
run

* MEASURES
* Start-up clamp gate at the end of the hold at 1.3 V, where the reference-valid latch has long
* released
meas tran r2_top_m find v(Xdut.Xlim.R2) when v(top)=0.5 fall=1
meas tran vrise_m find v(VRES) when v(q)=0.5 rise=1
meas tran vfall_m find v(VRES) when v(q)=0.5 fall=1
let hyst_mv = (vrise_m - vfall_m)*1000
let qv = v(q)
let rv = v(r)
let n = length(qv)
let qd = qv[1,n-1] - qv[0,n-2]
let rd = rv[1,n-1] - rv[0,n-2]
let upv = v(top)
let upd = upv[1,n-1]
let pg_rises = mean(qd gt 0.5)*(n-1)
let pg_rises_up = mean((qd gt 0.5)*(upd gt 0.5))*(n-1)
let pg_falls = mean(qd lt -0.5)*(n-1)
let rdy_rises = mean(rd gt 0.5)*(n-1)
let rdy_falls = mean(rd lt -0.5)*(n-1)
echo "r2_top_v = $&r2_top_m"
echo "vrise_v = $&vrise_m"
echo "vfall_v = $&vfall_m"
echo "hyst_mv = $&hyst_mv"
echo "pg_rises = $&pg_rises"
echo "pg_rises_up = $&pg_rises_up"
echo "pg_falls = $&pg_falls"
echo "rdy_rises = $&rdy_rises"
echo "rdy_falls = $&rdy_falls"
.endc
.end
