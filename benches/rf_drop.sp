* rf_drop: RF interrupted after power-good, then back

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* KLU: the first 1.5 us at tt gave the default solver's highest VRES to seven digits, 11% faster
.options klu

* PARAMETERS
* RF stops at toff, once PG is up at every corner (with toff = 4 us the bench cut RF before PG
* rose at ff_hot, docs/failures.md H13), and comes back 2 ns after VRES has fallen to vback.
* vback lies below the lowest falling threshold allowed (0.73 V) and above RDY's release.
* tmax is 120 ps, as in wake_on, because this bench judges PG and VRES, not the conversion
* efficiency.
.param f=433e6 pin_dbm=-6 rload=39k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param toff=6u vback=0.7 tstop=10u tmax=120p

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
Cvout VOUT 0 10p
Rvout VOUT 0 1meg

* Bench logic (ideal)
* Ramps once VRES has fallen below vback after toff
Blow 0 low I = (time > toff && v(VRES) < vback) ? 1e-6 : 0
Clow low 0 1p
Rlow low 0 1e15
* RF enable with 2 ns edges
Bgate gate 0 V = time < toff ? 1 : (v(low) > 2e-3 ? min(1, (v(low) - 2e-3)/2e-3) : max(0, 1 - (time - toff)/2n))
* PG and RDY against VRES/2
Bpgr pgr 0 V = v(VRES) > 1m ? v(PG) - 0.5*v(VRES) : -1
Brdr rdr 0 V = v(VRES) > 1m ? v(RDY) - 0.5*v(VRES) : -1
* RDY low after it had risen
Bseen 0 seen I = v(rdr) > 0 ? 1e-6 : 0
Cseen seen 0 1p
Rseen seen 0 1e15
Bfell fell 0 V = (v(seen) > 0.01 && v(rdr) < 0) ? 1 : 0

* CONTROL
.save v(VRES) v(PG) v(RDY) v(VOUT) v(gate) v(low) v(pgr) v(fell) v(xdut.xsw.g)
.tran 0.1n {tstop} 0 {tmax} uic

* MEASURES
* VRES where PG falls, or where RF is back if PG is still high then
.meas tran tpgfall when v(pgr)=0 fall=1 td={toff}
.meas tran vres_fall_raw find v(VRES) when v(pgr)=0 fall=1 td={toff}
.meas tran tback when v(gate)=0.5 rise=1 td={toff}
.meas tran vres_back_v find v(VRES) when v(gate)=0.5 rise=1 td={toff}
.meas tran vres_pg_fall_v param='tpgfall < tback ? vres_fall_raw : vres_back_v'
.meas tran tpgback when v(pgr)=0 rise=1 td={toff}
.meas tran t_back_us param='(tpgback-tback)*1e6'
.meas tran vres_pg_back_v find v(VRES) when v(pgr)=0 rise=1 td={toff}
.meas tran rdy_drops max v(fell) from=0 to={tstop}
.meas tran vg_min_v min v(xdut.xsw.g) from=0 to={tstop}
.meas tran vres_max_v max v(VRES) from=0 to={tstop}
.end
