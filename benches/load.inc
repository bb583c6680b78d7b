* load.inc: the body shared by the load benches pce, sens and clamp (their decks set the parameters
* f, pin_dbm, pin_w, rload, vpre, tstop, tmax, t100, t200, t10 and include this file after them).
* The RF source holds the power delivered into the L-match at pin_w (frontend.inc). VRES starts
* from a preset: the operating point is solved with VRES held at vpre, so the multiplier's DC
* levels start settled. Every preset sits below the limiter's target, so that the shunt starts
* off at every corner: a preset above the clamp level forces the shunt gate high in the operating
* point, and in the first cut at ss_cold its release from 1.75 V collapsed VRES and left the
* shunt on (docs/failures.md). pce and clamp preset 1.5 V; sens presets its own level and its
* stage nodes. Figures over the final 100 RF cycles: VRES (mean and
* highest), PCE, the delivered power and its error, the drift of VRES (mean of the last 100
* cycles against the 100 before), and the split-node droop (review R7): the peak-to-peak voltage
* across each storage half over the last 10 cycles.

* Sources
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
Cvout VOUT 0 10p
.ic v(VRES)={vpre}
* Voltage across each storage half, for the droop figures.
Bd1p d1p 0 V=v(xdut.xmult.P1)-v(RFN)
Bd1q d1q 0 V=v(xdut.xmult.Q1)-v(RFP)
Bd2p d2p 0 V=v(xdut.xmult.P2)-v(RFN)
Bd2q d2q 0 V=v(xdut.xmult.Q2)-v(RFP)

* Control
.save v(VRES) v(xrf.pw) v(d1p) v(d1q) v(d2p) v(d2q)
.tran 0.1n {tstop} 0 {tmax}

* Measures
.meas tran vres_v avg v(VRES) from={t100} to={tstop}
.meas tran vres_prev avg v(VRES) from={t200} to={t100}
.meas tran drift_pct param='abs(vres_v-vres_prev)/vres_v*100'
.meas tran vres_max_v max v(VRES) from={t100} to={tstop}
.meas tran vres_peak_run_v max v(VRES) from=0 to={tstop}
.meas tran pin_avg avg v(xrf.pw) from={t100} to={tstop}
.meas tran pin_meas_dbm param='10*log10(pin_avg/1e-3)'
.meas tran pin_err_db param='pin_meas_dbm-pin_dbm'
.meas tran pce_pct param='vres_v*vres_v/rload/pin_avg*100'
.meas tran droop_p1_v pp v(d1p) from={t10} to={tstop}
.meas tran droop_q1_v pp v(d1q) from={t10} to={tstop}
.meas tran droop_p2_v pp v(d2p) from={t10} to={tstop}
.meas tran droop_q2_v pp v(d2q) from={t10} to={tstop}
