* core: drawn multiplier alone at -10 dBm into 100 kohm

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_mult.spice"

* PARAMETERS
.param f=433e6 pin_dbm=-10 rload=100k vpre=2.0
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=4u tmax=100p
.param t100={tstop-100/f} t200={tstop-200/f}

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}

* DUT
Xmult RFP RFN VRES 0 sh_mult
XCres VRES 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rload VRES 0 {rload}
.ic v(VRES)={vpre}

* CONTROL
.save v(VRES) v(xrf.pw)
.tran 0.1n {tstop} 0 {tmax}

* MEASURES
.meas tran vres_v avg v(VRES) from={t100} to={tstop}
.meas tran vres_prev avg v(VRES) from={t200} to={t100}
.meas tran drift_pct param='abs(vres_v-vres_prev)/vres_v*100'
.meas tran pin_avg avg v(xrf.pw) from={t100} to={tstop}
.meas tran pin_err_db param='10*log10(pin_avg/1e-3)-pin_dbm'
.end
