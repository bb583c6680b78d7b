* wake_on: wake-up at -6 dBm run on until the switch has closed, then RF interrupted and back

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
* One cold start serves two sets of rows. The wake-up rows read PG, the closing of the switch and
* the sag of VRES with RF on, to 5.05 us after the closing. There RF stops (toff), and it comes
* back 2 ns after VRES has fallen to vback; the interruption rows (rf_drop_*) read the fall and the
* return, to 4 us after toff. vback lies below the lowest falling threshold allowed (0.73 V) and
* above RDY's release. tstop only bounds a run whose switch never closes. tmax is 120 ps, not 100
* ps, because this bench judges PG and VRES, not the conversion efficiency.
.param f=433e6 pin_dbm=-6 rload=39k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param vback=0.7 ton_us=5.05 tstop=16u tmax=120p

* SOURCES
* sh_rf of frontend.inc with its amplitude scaled by gate. The AGC integrator is held while the
* gate is off, so RF returns at the amplitude it left with.
.subckt sh_rf_gated RFP RFN VSS gate params: pin_w=251e-6 lser=60n csh=0.6p f=433e6 tau=30n
.param a0 = {sqrt(8*50*pin_w)}
.param kagc = {1e-9*a0/(2*pin_w*tau)}
Bsrc src VSS V = v(gate) * (a0 + v(da)) * sin(6.283185307179586*f*time)
Rsrc src mid 50
Vpm mid pri 0
Hps isense VSS Vpm 1
Bpw pw VSS V = v(pri)*v(isense)
Bagc VSS da I = (time > 0 && v(gate) > 0.99) ? kagc*(pin_w - v(pw)) : 0
Cagc da VSS 1n
Ragc da VSS 1g
Ep bp VSS pri VSS 0.5
En bn VSS pri VSS -0.5
Vsp bp lp 0
Vsn bn ln 0
Fp pri VSS Vsp 0.5
Fn pri VSS Vsn -0.5
Lp lp lp2 {lser}
Rlp lp2 RFP {6.283185307179586*f*lser/30}
Ln ln ln2 {lser}
Rln ln2 RFN {6.283185307179586*f*lser/30}
Csh RFP RFN {csh}
.ends sh_rf_gated

Xrf RFP RFN 0 gate sh_rf_gated pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
* Tag load with the largest decoupling allowed (10 pF)
Cvout VOUT 0 10p
Rvout VOUT 0 1meg

* Bench logic (ideal)
* PG and RDY against VRES/2
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
Brdr rdr 0 V = v(VRES) > 1m ? v(RDY) - 0.5*v(VRES) : -1
* Ramps once PG has risen
Bseen 0 seen I = v(pgr) > 0 ? 1e-6 : 0
Cseen seen 0 1p
Rseen seen 0 1e15
* Closed, VOUT within 50 mV of VRES, with RF on
Bclosed closed 0 V = (v(tc) < {ton_us} && v(pgr) > 0 && v(VRES) - v(VOUT) < 0.05) ? 1 : 0
* Clock from the first closing, 1 V a microsecond: RF stops at ton_us
Btc 0 tc I = (v(tc) > 0.5m || v(closed) > 0.5) ? 1e-6 : 0
Ctc tc 0 1p
Rtc tc 0 1e15
* Ramps once VRES has fallen below vback after toff
Blow 0 low I = (v(tc) > {ton_us} && v(VRES) < vback) ? 1e-6 : 0
Clow low 0 1p
Rlow low 0 1e15
* RF enable with 2 ns edges
Bgate gate 0 V = v(tc) < {ton_us} ? 1 : (v(low) > 2e-3 ? min(1, (v(low) - 2e-3)/2e-3) : max(0, 1 - (v(tc) - {ton_us})/2e-3))
* PG low after it had risen, with RF on
Bfallen fallen 0 V = (v(tc) < {ton_us} && v(seen) > 0.01 && v(pgr) < 0) ? 1 : 0
* VRES after PG, with RF on
Bvafter vafter 0 V = (v(tc) < {ton_us} && v(seen) > 0.01) ? v(VRES) : 5
* RDY low after it had risen
Brseen 0 rseen I = v(rdr) > 0 ? 1e-6 : 0
Crseen rseen 0 1p
Rrseen rseen 0 1e15
Bfell fell 0 V = (v(rseen) > 0.01 && v(rdr) < 0) ? 1 : 0
* Edges: PG and RDY against VRES/2 from VRES = 0.3 V, below which no logic runs (as in ramp_mc),
* and 1 while RF has not yet stopped
Bq q 0 V = (v(VRES) > 0.3 && v(PG) > 0.5*v(VRES)) ? 1 : 0
Br r 0 V = (v(VRES) > 0.3 && v(RDY) > 0.5*v(VRES)) ? 1 : 0
Bon on 0 V = v(tc) < {ton_us} ? 1 : 0

* CONTROL
* The run stops 4 us after RF has stopped, or at tstop if the switch never closes (then the
* closing finds no measure and fails). The control section's 5.05 (toff on the clock tc) and 9.05
* (4 us later) are literals and must follow ton_us.
.tran 0.1n {tstop} 0 {tmax} uic
.control
save v(VRES) v(PG) v(RDY) v(VOUT) v(closed) v(fallen) v(vafter) v(pgr) v(tc) v(gate) v(fell) v(xdut.xsw.g) v(q) v(r) v(on)
stop when v(tc) > 9.05
run

* MEASURES
let np = length(time)
let tend = time[np-1]
* Wake-up, with RF on
meas tran tpg when v(pgr)=0 rise=1
meas tran tclosed when v(closed)=0.5 rise=1
meas tran toff when v(tc)=5.05 rise=1
meas tran pg_falls max v(fallen)
meas tran vres_min_after_pg_v min v(vafter)
meas tran vres_toff find v(VRES) at=$&toff
meas tran vout_toff find v(VOUT) at=$&toff
let t_close_us = (tclosed-tpg)*1e6
let tail_us = (toff-tclosed)*1e6
let vout_gap_end_mv = (vres_toff-vout_toff)*1000
* Interruption: VRES where PG falls, or where RF is back if PG is still high then
meas tran tpgfall when v(pgr)=0 fall=1 td=$&toff
meas tran vres_fall_raw find v(VRES) when v(pgr)=0 fall=1 td=$&toff
meas tran tback when v(gate)=0.5 rise=1 td=$&toff
meas tran vres_back_v find v(VRES) when v(gate)=0.5 rise=1 td=$&toff
meas tran tpgback when v(pgr)=0 rise=1 td=$&toff
meas tran vres_pg_back_v find v(VRES) when v(pgr)=0 rise=1 td=$&toff
meas tran rdy_drops max v(fell)
meas tran vg_min_v min v(xdut.xsw.g)
meas tran vres_max_v max v(VRES)
let pgfirst = tpgfall lt tback
let vres_pg_fall_v = pgfirst*vres_fall_raw + (1-pgfirst)*vres_back_v
let t_back_us = (tpgback-tback)*1e6
let after_off_us = (tend-toff)*1e6
* Edges, counted from step to step: PG's with RF on and after RF has stopped, RDY's rises over the
* run (its falls are rdy_drops)
let qv = v(q)
let rv = v(r)
let qd = qv[1,np-1] - qv[0,np-2]
let rd = rv[1,np-1] - rv[0,np-2]
let onv = v(on)
let ond = onv[1,np-1]
let pg_rises_on = mean((qd gt 0.5)*(ond gt 0.5))*(np-1)
let pg_rises_off = mean((qd gt 0.5)*(ond lt 0.5))*(np-1)
let pg_falls_off = mean((qd lt -0.5)*(ond lt 0.5))*(np-1)
let rdy_rises = mean(rd gt 0.5)*(np-1)
echo "t_close_us = $&t_close_us"
echo "tail_us = $&tail_us"
echo "vout_gap_end_mv = $&vout_gap_end_mv"
echo "vres_pg_fall_v = $&vres_pg_fall_v"
echo "t_back_us = $&t_back_us"
echo "after_off_us = $&after_off_us"
echo "pg_rises_on = $&pg_rises_on"
echo "pg_rises_off = $&pg_rises_off"
echo "pg_falls_off = $&pg_falls_off"
echo "rdy_rises = $&rdy_rises"
.endc
.end
