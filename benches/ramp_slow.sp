* ramp_slow: VRES ramped at 1 V/s through a source resistance and back, RF off

* INCLUDE
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* gmin 10 fS: the default 1 pS carries more than the divider's units at ss_cold on a
* quasi-static ramp and moves its taps (docs/failures.md, H17). Default trtol and chgtol: with
* ramp_mc's trtol 1 and chgtol 0.01 fC a run took 8 900 to 22 500 points and up to 30 minutes,
* and PG's rising edge moved by 3.3 mV at most (ff_hot, seven samples; docs/failures.md, H25).
.options method=gear gmin=1e-14 klu

* PARAMETERS
* rate in V/s: quasi-static, a thousand times slower than ramp_mc. The ramp stops at 1.3 V,
* below the limiter's clamp, holds, and falls to 0.6 V, below the lowest falling threshold
* allowed and above RDY's release. The step limit is 2 mV of the ramp; the circuit's own edges
* set shorter steps where PG moves. Against 4 mV, tt sample 1 took a third fewer Newton iterations
* (large steps needed 12 a point), and PG's edges moved by up to 7 mV over the 90 samples (the CIs
* of commits 7aaa691 and e3c04bd): the figures carry that much of the simulator's step.
.param rate=1 rsrc=100 vtop=1.3 vlow=0.6 thold=1m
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
* PG against VRES/2, from VRES = 0.3 V, below which no logic runs. RDY's edges are not counted
* here: on this ramp they follow the step control (docs/failures.md, H25).
Bq q 0 V = (v(VRES) > 0.3 && v(PG) > 0.5*v(VRES)) ? 1 : 0

* CONTROL
.tran {tstop/1e6} {tstop} 0 {tstop/1000} uic
.control
set num_threads=1
save v(VRES) v(q)
run

* MEASURES
meas tran vrise_v find v(VRES) when v(q)=0.5 rise=1
meas tran vfall_v find v(VRES) when v(q)=0.5 fall=1
let hyst_mv = (vrise_v - vfall_v)*1000
let qv = v(q)
let n = length(qv)
let qd = qv[1,n-1] - qv[0,n-2]
let pg_rises = mean(qd gt 0.5)*(n-1)
let pg_falls = mean(qd lt -0.5)*(n-1)
echo "vrise_v = $&vrise_v"
echo "vfall_v = $&vfall_v"
echo "hyst_mv = $&hyst_mv"
echo "pg_rises = $&pg_rises"
echo "pg_falls = $&pg_falls"
.endc
.end
