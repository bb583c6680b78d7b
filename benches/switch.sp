* switch: sh_switch closing, opening and quiescent current

* INCLUDE
.include "spice/sh_switch.spice"

* OPTIONS
.options method=gear reltol=1e-4 abstol=1e-13

* PARAMETERS
.param vr1=1.1 vr2=1.4 vq=1.5 vr7=1.0
.param tpg=2u tpd=30u tpdf=34u tr=10n

* SOURCES
* One instance per case, each with its own ideal VRES source
* X1 closing at 1.1 V, opening by PD at 30 us, closing again at 34 us
VRES1 vres1 0 {vr1}
VPG1 pg1 0 PWL(0 0 {tpg} 0 {tpg+tr} {vr1})
VPD1 pd1 0 PWL(0 0 {tpd} 0 {tpd+tr} {vr1} {tpdf} {vr1} {tpdf+tr} 0)
* X2 closing at 1.4 V, opening by PG at 30 us
VRES2 vres2 0 {vr2}
VPG2 pg2 0 PWL(0 0 {tpg} 0 {tpg+tr} {vr2} {tpd} {vr2} {tpd+tr} 0)
VPD2 pd2 0 0
* X3 VRES ramp to 1.2 V in 0.12 us with PG = 0
VRES3 vres3 0 PWL(0 0 0.12u 1.2)
VPG3 pg3 0 0
VPD3 pd3 0 0
* X4 closed quiescent current at 1.5 V
VRES4 vres4 0 {vq}
VPG4 pg4 0 PWL(0 0 1u 0 {1u+tr} {vq})
VPD4 pd4 0 0
* X5 open quiescent current with PD = 1
VRES5 vres5 0 {vq}
VPG5 pg5 0 {vq}
VPD5 pd5 0 {vq}
* X6 open quiescent current before power-good
VRES6 vres6 0 {vq}
VPG6 pg6 0 0
VPD6 pd6 0 0
* X7 drop at 50 uA, 1.0 V
VRES7 vres7 0 {vr7}
VPG7 pg7 0 PWL(0 0 1u 0 {1u+tr} {vr7})
VPD7 pd7 0 0
* X8 keeper-leaker current on a slow PD ramp
VRES8 vres8 0 {vq}
VPG8 pg8 0 0
VPD8 pd8 0 PWL(0 0 5u 0 35u {vq})
* X9 VRES ramp with PD undriven, then closing
VRES9 vres9 0 PWL(0 0 0.11u {vr1})
VPG9 pg9 0 PWL(0 0 3u 0 {3u+tr} {vr1})
* X10 RF interruption after power-good, dip to 0.4 V and back
VRES10 vres10 0 PWL(0 0 0.11u {vr1} 20u {vr1} 20.875u 0.4 25u 0.4 25.875u {vr1})
VPG10 pg10 0 PWL(0 0 3u 0 {3u+tr} {vr1} 20u {vr1} 20.5875u 0.63 {20.5875u+tr} 0)
VPD10 pd10 0 0
* X11 PG falling at 0.73 V, the lowest falling threshold allowed
VRES11 vres11 0 PWL(0 0 0.11u {vr1} 20u {vr1} 20.4625u 0.73)
VPG11 pg11 0 PWL(0 0 3u 0 {3u+tr} {vr1} 20u {vr1} 20.4625u 0.73 {20.4625u+tr} 0)
* X12 PG falling at 0.6 V
VRES12 vres12 0 PWL(0 0 0.11u {vr1} 20u {vr1} 20.625u 0.6)
VPG12 pg12 0 PWL(0 0 3u 0 {3u+tr} {vr1} 20u {vr1} 20.625u 0.6 {20.625u+tr} 0)
* X13 long dip to 0 V, PG falling at 0.73 V
VRES13 vres13 0 PWL(0 0 0.11u {vr1} 20u {vr1} 21.48u 0.73 24.4u 0)
VPG13 pg13 0 PWL(0 0 3u 0 {3u+tr} {vr1} 21.48u 0.73 {21.48u+tr} 0)

* DUT
X1 vres1 vout1 pg1 pd1 0 sh_switch
VC1 vout1 c1 0
C1 c1 0 10p
R1 vout1 0 1Meg
* VRES1 current in uA and its 100 ns average, as the 20 pF reservoir sees it
BI1 ir1 0 V=-i(VRES1)*1e6
RI1 ir1 irf1 100k
CI1 irf1 0 1p
X2 vres2 vout2 pg2 pd2 0 sh_switch
C2 vout2 0 10p
R2 vout2 0 1Meg
BI2 ir2 0 V=-i(VRES2)*1e6
RI2 ir2 irf2 100k
CI2 irf2 0 1p
X3 vres3 vout3 pg3 pd3 0 sh_switch
C3 vout3 0 10p
R3 vout3 0 1Meg
X4 vres4 vout4 pg4 pd4 0 sh_switch
C4 vout4 0 10p
X5 vres5 vout5 pg5 pd5 0 sh_switch
C5 vout5 0 10p
X6 vres6 vout6 pg6 pd6 0 sh_switch
C6 vout6 0 10p
X7 vres7 vout7 pg7 pd7 0 sh_switch
C7 vout7 0 10p
R7 vout7 0 20k
X8 vres8 vout8 pg8 pd8 0 sh_switch
C8 vout8 0 10p
R8 vout8 0 1Meg
X9 vres9 vout9 pg9 pd9 0 sh_switch
C9 vout9 0 10p
R9 vout9 0 1Meg
X10 vres10 vout10 pg10 pd10 0 sh_switch
C10 vout10 0 10p
R10 vout10 0 1Meg
Bgd10 gd10 0 V=v(x10.g)-v(vres10)
X11 vres11 vout11 pg11 0 0 sh_switch
C11 vout11 0 10p
R11 vout11 0 1Meg
Bgd11 gd11 0 V=v(x11.g)-v(vres11)
X12 vres12 vout12 pg12 0 0 sh_switch
C12 vout12 0 10p
R12 vout12 0 1Meg
Bgd12 gd12 0 V=v(x12.g)-v(vres12)
X13 vres13 vout13 pg13 0 0 sh_switch
C13 vout13 0 10p
R13 vout13 0 1Meg

* Thresholds that follow vr1
Bth1 th1 0 V={vr1-0.05}
Bth2 th2 0 V={vr1/2}
Bth3 th3 0 V={vr1-0.1}

* CONTROL
.control
set num_threads=1
save pg11 gd11 pg12 gd12 x13.g vout13 th1 th2 th3 pg1 pd1 pg2 pd9 vout9 pg10 vout10 x10.g gd10 irf1 irf2 vout1 vout2 vout3 vout7 vres3 x1.g x2.g i(VRES1) i(VRES2) i(VC1) i(VRES4) i(VRES5) i(VPD5) i(VRES6) i(VPD8)
tran 1n 50u 0 10n

* MEASURES
* Closing at 1.1 V, PG at 50% to VOUT within 50 mV
meas tran tpg50 when v(pg1)=v(th2) rise=1
meas tran tcl1 when v(vout1)=v(th1) rise=1
let t_close_us = (tcl1 - tpg50)*1e6
* Peak closing current after the PG logic edge, averaged and raw
meas tran ir1max max v(irf1) from=2.3u to=29u
let i_inrush_max_ua = ir1max
meas tran imin1 min i(VRES1) from=2.06u to=29u
let i_inrush_raw_ua = -imin1*1e6
* Peak current into the 10 pF
meas tran icmax1 max i(VC1) from=2.06u to=29u
let i_cap_max_ua = icmax1*1e6
* Opening by PD at 1.1 V, PD at 50% to the gate within 100 mV
meas tran tpd50 when v(pd1)=v(th2) rise=1
meas tran top1 when v(x1.g)=v(th3) rise=1 from=29.9u
let t_open_ns = (top1 - tpd50)*1e9
* Closing again after PD falls
meas tran tpdf50 when v(pd1)=v(th2) fall=1
meas tran tcl1b when v(vout1)=v(th1) rise=1 from=34.1u
let t_reclose_us = (tcl1b - tpdf50)*1e6
meas tran ir1bmax max v(irf1) from=34.3u to=50u
let i_reclose_max_ua = ir1bmax
* Closing at 1.4 V, opening by PG
meas tran tcl2 when v(vout2)=1.35 rise=1
let t_close_14_us = (tcl2 - tpg50)*1e6
meas tran ir2max max v(irf2) from=2.3u to=29u
let i_inrush_max_14_ua = ir2max
meas tran imin2 min i(VRES2) from=2.06u to=29u
let i_inrush_raw_14_ua = -imin2*1e6
meas tran tpgf2 when v(pg2)=0.7 fall=1
meas tran top2 when v(x2.g)=1.3 rise=1 from=29.9u
let t_open_pg_14_ns = (top2 - tpgf2)*1e9
* Ramp with PG = 0
meas tran vo3 max v(vout3) from=0 to=2u
let vout_ramp_max_mv = vo3*1e3
* Quiescent currents at 1.5 V
meas tran iq4 avg i(VRES4) from=36u to=42u
let iq_closed_na = -iq4*1e9
meas tran iq5 avg i(VRES5) from=36u to=42u
meas tran iq5pd avg i(VPD5) from=36u to=42u
let iq_open_na = (-iq5 - iq5pd)*1e9
meas tran iq6 avg i(VRES6) from=36u to=42u
let iq_open_pg0_na = -iq6*1e9
* Drop at 50 uA, 1.0 V
meas tran vo7 avg v(vout7) from=36u to=42u
let vdrop_50ua_mv = (1.0 - vo7)*1e3
* Keeper-leaker current from the PD driver
meas tran ilk8 min i(VPD8) from=5u to=35u
let i_leak_max_na = -ilk8*1e9
* Undriven PD
meas tran vpd9 max v(pd9) from=0 to=30u
let vpd_float_max_mv = vpd9*1e3
meas tran tcl9 when v(vout9)=v(th1) rise=1
let t_close_pd_float_us = tcl9*1e6 - 3.005

* RF interruption
meas tran g10min min v(x10.g) from=19u to=50u
let gate_min_fall_mv = g10min*1e3
meas tran tpg10 when v(pg10)=0.315 fall=1
meas tran top10 when v(gd10)=-0.1 rise=1 from=20.59u
let t_open_low_ns = (top10 - tpg10)*1e9
meas tran vo10a find v(vout10) at=25u
meas tran vo10b max v(vout10) from=25u to=50u
let vout_pump_mv = (vo10b - vo10a)*1e3

* Opening with PG falling at 0.73 V and at 0.6 V
* A switch that never opens leaves the measure unmet, and the figure then reads 1e6 ns.
let t_open_073_ns = 1e6
let top11 = -1
let top12 = -1
meas tran tpg11 when v(pg11)=0.365 fall=1
meas tran top11 when v(gd11)=-0.1 rise=1 from=20.46u
if top11 > 0
  let t_open_073_ns = (top11 - tpg11)*1e9
end
let t_open_060_ns = 1e6
meas tran tpg12 when v(pg12)=0.3 fall=1
meas tran top12 when v(gd12)=-0.1 rise=1 from=20.62u
if top12 > 0
  let t_open_060_ns = (top12 - tpg12)*1e9
end
* Long dip
meas tran g13min min v(x13.g) from=21u to=50u
let gate_min_dip_mv = g13min*1e3
meas tran vo13 find v(vout13) at=24.4u
let vout_dip_mv = vo13*1e3

echo "t_close_us = $&t_close_us"
echo "i_inrush_max_ua = $&i_inrush_max_ua"
echo "i_inrush_raw_ua = $&i_inrush_raw_ua"
echo "i_cap_max_ua = $&i_cap_max_ua"
echo "t_open_ns = $&t_open_ns"
echo "t_reclose_us = $&t_reclose_us"
echo "i_reclose_max_ua = $&i_reclose_max_ua"
echo "t_close_14_us = $&t_close_14_us"
echo "i_inrush_max_14_ua = $&i_inrush_max_14_ua"
echo "i_inrush_raw_14_ua = $&i_inrush_raw_14_ua"
echo "t_open_pg_14_ns = $&t_open_pg_14_ns"
echo "vout_ramp_max_mv = $&vout_ramp_max_mv"
echo "iq_closed_na = $&iq_closed_na"
echo "iq_open_na = $&iq_open_na"
echo "iq_open_pg0_na = $&iq_open_pg0_na"
echo "vdrop_50ua_mv = $&vdrop_50ua_mv"
echo "i_leak_max_na = $&i_leak_max_na"
echo "vpd_float_max_mv = $&vpd_float_max_mv"
echo "t_close_pd_float_us = $&t_close_pd_float_us"
echo "gate_min_fall_mv = $&gate_min_fall_mv"
echo "t_open_low_ns = $&t_open_low_ns"
echo "vout_pump_mv = $&vout_pump_mv"
echo "t_open_073_ns = $&t_open_073_ns"
echo "t_open_060_ns = $&t_open_060_ns"
echo "gate_min_dip_mv = $&gate_min_dip_mv"
echo "vout_dip_mv = $&vout_dip_mv"
.endc
.end
