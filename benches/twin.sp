* twin: output at -10 dBm into 100 kohm, split multiplier against its conventional twin (row twin_gain)
* Both multipliers alone on schematics (the row compares the rectifiers, so no limiter), each
* with its own L-match (tuned for it by the same procedure, match.inc), its own 20 pF reservoir
* (cap_mim_m3_1, as in sh_top) and 100 kohm, and -10 dBm delivered into each match. Both carry
* their estimated well diodes and wire loads (a second review's case 3). VRES starts from a
* preset; figures over the final 100 RF cycles. gain_pct = (V_split / V_conv - 1) x 100.

* Include
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_mult.spice"
.include "spice/sh_mult_conv.spice"

* Parameters
.param f=433e6 pin_dbm=-10 rload=100k vpre=2.15
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tstop=3u tmax=25p
.param t100={tstop-100/f} t200={tstop-200/f}

* Sources
Xrfs RFPS RFNS 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Xrfc RFPC RFNC 0 sh_rf pin_w={pin_w} lser={lser_conv} csh={csh_conv} f={f}

* DUT
Xsplit RFPS RFNS VS 0 sh_mult
XCs VS 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rs VS 0 {rload}
Xconv RFPC RFNC VC 0 sh_mult_conv
XCc VC 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rc VC 0 {rload}
.ic v(VS)={vpre} v(VC)={vpre}

* Control
.save v(VS) v(VC) v(xrfs.pw) v(xrfc.pw)
.tran 0.1n {tstop} 0 {tmax}

* Measures
.meas tran vsplit_v avg v(VS) from={t100} to={tstop}
.meas tran vconv_v avg v(VC) from={t100} to={tstop}
.meas tran vsplit_prev avg v(VS) from={t200} to={t100}
.meas tran vconv_prev avg v(VC) from={t200} to={t100}
.meas tran drift_pct param='max(abs(vsplit_v-vsplit_prev)/vsplit_v, abs(vconv_v-vconv_prev)/vconv_v)*100'
.meas tran gain_pct param='(vsplit_v/vconv_v-1)*100'
.meas tran pin_split avg v(xrfs.pw) from={t100} to={tstop}
.meas tran pin_conv avg v(xrfc.pw) from={t100} to={tstop}
.meas tran pin_err_db param='max(abs(10*log10(pin_split/1e-3)-pin_dbm), abs(10*log10(pin_conv/1e-3)-pin_dbm))'
.end
