* pg: power-good thresholds on a slow VRES ramp

* INCLUDE
.include "spice/sh_refpg.spice"

* OPTIONS
.options method=gear reltol=1e-4

* SOURCES
* Reservoir and supply current
* Near the thresholds VRES moves 0.1 V in 133 us rising and 114 us falling, slow enough for static
* figures. The fall ends at 0.7 V, below the lowest falling threshold allowed (0.73 V).
VRES vres 0 PWL(0 0 10u 0.85 410u 1.25 420u 1.5 650u 1.5 660u 1.05 1060u 0.7 1070u 0)
* PD asserted from 520 to 600 us
VPD pd 0 PWL(0 0 520u 0 520.1u 1.5 600u 1.5 600.1u 0)

* DUT
XDUT vres pd vref nb pg rdy 0 sh_refpg

* CONTROL
.control
set num_threads=1
save v(vres) v(pg) v(vref) v(rdy) v(nb) i(VRES)
tran 0.5u 1070u uic

* MEASURES
meas tran m_vrise find v(vres) when v(pg)=0.5 rise=1
meas tran m_vfall find v(vres) when v(pg)=0.5 fall=1 td=650u
meas tran m_vref find v(vref) when v(vres)=1.2 rise=1
meas tran m_rdy find v(vres) when v(rdy)=0.4 rise=1
meas tran iq_act avg i(VRES) from=480u to=518u
meas tran iq_pd avg i(VRES) from=570u to=598u
meas tran m_nb find v(nb) at=500u
let hyst_mv = (m_vrise - m_vfall)*1000
let iq_active_na = -iq_act*1e9
let iq_pd_na = -iq_pd*1e9
echo "vrise_v = $&m_vrise"
echo "vfall_v = $&m_vfall"
echo "hyst_mv = $&hyst_mv"
echo "vref_v = $&m_vref"
echo "rdy_v = $&m_rdy"
echo "nb_v = $&m_nb"
echo "iq_active_na = $&iq_active_na"
echo "iq_pd_na = $&iq_pd_na"
.endc
.end
