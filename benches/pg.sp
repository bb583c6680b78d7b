* pg: power-good thresholds of sh_refpg on a slow VRES ramp (up 0 -> 1.5 V, down to 0.7 V)
* Starts from all nodes at 0 V (uic), as the macro does. Prints vrise_v, vfall_v, hyst_mv, vref_v (VRES = 1.2 V, rising), iq_active_na (1.5 V, PD = 0,
* PG = 1) and iq_pd_na (1.5 V, PD = 1) from a transient after settling.

* ---- Include ---------------------------------------------------------------------------------
.include "spice/sh_refpg.spice"

* ---- Options ---------------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ---- Parameters ------------------------------------------------------------------------------
* Near the thresholds VRES moves 0.1 V in 133 us (rising) and 114 us (falling): static figures.
* The fall runs down to 0.7 V, below the lowest falling threshold allowed (0.73 V).

* ---- Sources ---------------------------------------------------------------------------------
* The ideal source VRES stands for the reservoir; its current is the block's supply current.
VRES vres 0 PWL(0 0 10u 0.85 410u 1.25 420u 1.5 650u 1.5 660u 1.05 1060u 0.7 1070u 0)
* PD: 0, then asserted 520-600 us at 1.5 V (PG must fall and come back after the settle delay).
VPD pd 0 PWL(0 0 520u 0 520.1u 1.5 600u 1.5 600.1u 0)

* ---- DUT -------------------------------------------------------------------------------------
XDUT vres pd vref nb pg rdy 0 sh_refpg

* ---- Control ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(vres) v(pg) v(vref) v(rdy) v(nb) i(VRES)
tran 0.5u 1070u uic
* ---- Measures --------------------------------------------------------------------------------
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
