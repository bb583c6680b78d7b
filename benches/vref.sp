* vref: the reference's level over corners, VRES held by an ideal source
* VRES ramps from 0 V to vpg (1.1 V, the rising threshold) and holds, then steps to 1.75 V (the
* limiter's clamp) and holds; PD low. Each figure is read after 100 us of hold, from the
* transient. Figures: vref_pg_v (VRES = vpg), vref_clamp_v (VRES = 1.75 V), nb_v (VRES = vpg).

* Include
.include "spice/sh_refpg.spice"

* Options
.options method=gear reltol=1e-4

* Parameters
.param vpg=1.1

* Sources
VRES vres 0 PWL(0 0 10u {vpg} 110u {vpg} 111u 1.75 211u 1.75)
VPD pd 0 0

* DUT
XDUT vres pd vref nb pg rdy 0 sh_refpg

* Control
.control
set num_threads=1
save v(vref) v(nb)
tran 0.2u 211u uic

* Measures
meas tran vref_pg_v find v(vref) at=110u
meas tran vref_clamp_v find v(vref) at=211u
meas tran nb_v find v(nb) at=110u
.endc
.end
