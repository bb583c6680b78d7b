* load.inc: body shared by the load benches pce, sens and clamp

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Rload VRES 0 {rload}
Cvout VOUT 0 10p
* Every preset must stay below the limiter's target. A preset above the clamp level starts the
* shunt gate high in the operating point.
.ic v(VRES)={vpre}
* Storage-half voltages for droop
Bd1p d1p 0 V=v(xdut.xmult.P1)-v(RFN)
Bd1q d1q 0 V=v(xdut.xmult.Q1)-v(RFP)
Bd2p d2p 0 V=v(xdut.xmult.P2)-v(RFN)
Bd2q d2q 0 V=v(xdut.xmult.Q2)-v(RFP)

* CONTROL
.save v(VRES) v(xrf.pw) v(d1p) v(d1q) v(d2p) v(d2q)
.tran 0.1n {tstop} 0 {tmax}

* MEASURES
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
