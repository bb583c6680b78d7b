* twin: split multiplier against its conventional twin at -10 dBm into 100 kohm

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
* Schematic copy of sh_mult, so that this bench stays on schematics once sh_mult is drawn
.include "spice/sh_mult_sch.spice"
.include "spice/sh_mult_conv.spice"

* OPTIONS
* KLU: a third of the default solver's factor time; in the CI of commit e3c04bd this bench's
* figures read as under the default solver, to 0.1%.
.options klu

* PARAMETERS
.param f=433e6 pin_dbm=-10 rload=100k
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param vpre_split=2.0 vpre_conv=2.1
.param s_p1={vpre_split/3} s_q1={vpre_split/3} s_p2={2*vpre_split/3} s_q2={2*vpre_split/3}
.param s_x1={vpre_split/6} s_y1={vpre_split/6} s_x2={vpre_split/2} s_y2={vpre_split/2}
.param s_x3={5*vpre_split/6} s_y3={5*vpre_split/6}
.param c_v1={vpre_conv/3} c_v2={2*vpre_conv/3}
.param c_x1={vpre_conv/6} c_y1={vpre_conv/6} c_x2={vpre_conv/2} c_y2={vpre_conv/2}
.param c_x3={5*vpre_conv/6} c_y3={5*vpre_conv/6}

* SOURCES
Xrfs RFPS RFNS 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Xrfc RFPC RFNC 0 sh_rf pin_w={pin_w} lser={lser_conv} csh={csh_conv} f={f}

* DUT
Xsplit RFPS RFNS VS 0 sh_mult_sch
XCs VS 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rs VS 0 {rload}
Xconv RFPC RFNC VC 0 sh_mult_conv
XCc VC 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rc VC 0 {rload}

* Stage-node presets, so that each pump capacitor starts charged to its node's mean level
.ic v(VS)={vpre_split} v(VC)={vpre_conv}
.ic v(xsplit.P1)={s_p1} v(xsplit.Q1)={s_q1} v(xsplit.P2)={s_p2} v(xsplit.Q2)={s_q2}
.ic v(xsplit.X1)={s_x1} v(xsplit.Y1)={s_y1} v(xsplit.X2)={s_x2} v(xsplit.Y2)={s_y2}
.ic v(xsplit.X3)={s_x3} v(xsplit.Y3)={s_y3}
.ic v(xconv.V1)={c_v1} v(xconv.V2)={c_v2}
.ic v(xconv.X1)={c_x1} v(xconv.Y1)={c_y1} v(xconv.X2)={c_x2} v(xconv.Y2)={c_y2}
.ic v(xconv.X3)={c_x3} v(xconv.Y3)={c_y3}

* CONTROL
* The outputs settle with a time constant of about 3 us, longer than a run can wait. Two 2 us runs
* set the presets of the next by Aitken extrapolation over three windows of 260 cycles, with
* every inner node at its mean over the last window, scaled with its output.
.control
save v(VS) v(VC) v(xrfs.pw) v(xrfc.pw)
save v(xsplit.p1) v(xsplit.q1) v(xsplit.p2) v(xsplit.q2) v(xconv.v1) v(xconv.v2)
save v(xsplit.x1) v(xsplit.y1) v(xsplit.x2) v(xsplit.y2) v(xsplit.x3) v(xsplit.y3)
save v(xconv.x1) v(xconv.y1) v(xconv.x2) v(xconv.y2) v(xconv.x3) v(xconv.y3)
let period = 1/433e6
* Must equal pin_dbm in the parameters
let pin_dbm = -10
let tstop = 2u
let tmax = 25p
let ta = tstop - 780*period
let tb = tstop - 520*period
let tc = tstop - 260*period
let pass = 0
repeat 2
  let pass = pass + 1
  set run = "$&pass"
  tran 0.1n $&tstop 0 $&tmax
  meas tran sa$run avg v(VS) from=$&ta to=$&tb
  meas tran sb$run avg v(VS) from=$&tb to=$&tc
  meas tran sc$run avg v(VS) from=$&tc to=$&tstop
  meas tran ca$run avg v(VC) from=$&ta to=$&tb
  meas tran cb$run avg v(VC) from=$&tb to=$&tc
  meas tran cc$run avg v(VC) from=$&tc to=$&tstop

  * Aitken, but only on a steady decay; otherwise the last window
  let a1 = sa$run
  let a2 = sb$run
  let a3 = sc$run
  let next_split = a3
  if (a2 - a1) * (a3 - a2) > 0 & abs(a3 - a2) < 0.9 * abs(a2 - a1)
    let next_split = a3 + (a3 - a2) * (a3 - a2) / ((a2 - a1) - (a3 - a2))
  end
  let scale_split = next_split / a3
  let a1 = ca$run
  let a2 = cb$run
  let a3 = cc$run
  let next_conv = a3
  if (a2 - a1) * (a3 - a2) > 0 & abs(a3 - a2) < 0.9 * abs(a2 - a1)
    let next_conv = a3 + (a3 - a2) * (a3 - a2) / ((a2 - a1) - (a3 - a2))
  end
  let scale_conv = next_conv / a3
  set preset_split = "$&next_split"
  set preset_conv = "$&next_conv"
  alterparam vpre_split = $preset_split
  alterparam vpre_conv = $preset_conv
  foreach node p1 q1 p2 q2 x1 y1 x2 y2 x3 y3
    meas tran s$run$node avg v(xsplit.$node) from=$&tc to=$&tstop
    let level = s$run$node * scale_split
    set preset = "$&level"
    alterparam s_$node = $preset
  end
  foreach node v1 v2 x1 y1 x2 y2 x3 y3
    meas tran c$run$node avg v(xconv.$node) from=$&tc to=$&tstop
    let level = c$run$node * scale_conv
    set preset = "$&level"
    alterparam c_$node = $preset
  end
  reset
end

* Measured run
tran 0.1n $&tstop 0 $&tmax
let t100 = tstop - 100*period
let t200 = tstop - 200*period
meas tran vsplit_v avg v(VS) from=$&t100 to=$&tstop
meas tran vconv_v avg v(VC) from=$&t100 to=$&tstop
meas tran vsplit_prev avg v(VS) from=$&t200 to=$&t100
meas tran vconv_prev avg v(VC) from=$&t200 to=$&t100
meas tran pin_split avg v(xrfs.pw) from=$&t100 to=$&tstop
meas tran pin_conv avg v(xrfc.pw) from=$&t100 to=$&tstop

* MEASURES
let drift_s = abs(vsplit_v - vsplit_prev) / vsplit_v * 100
let drift_c = abs(vconv_v - vconv_prev) / vconv_v * 100
let drift_pct = drift_s
if drift_c > drift_s
  let drift_pct = drift_c
end
let gain_pct = (vsplit_v / vconv_v - 1) * 100
let err_s = abs(10 * log10(pin_split / 1e-3) - pin_dbm)
let err_c = abs(10 * log10(pin_conv / 1e-3) - pin_dbm)
let pin_err_db = err_s
if err_c > err_s
  let pin_err_db = err_c
end
echo "vpre_split = $preset_split"
echo "vpre_conv = $preset_conv"
echo "drift_pct = $&drift_pct"
echo "gain_pct = $&gain_pct"
echo "pin_err_db = $&pin_err_db"
.endc
.end
