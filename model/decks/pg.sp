* model bench: power-good thresholds of sh_refpg alone, one mismatch sample

* Include
.include "${header}"
.include "${netlist}"

* Sources
* The pg bench's ramp without its PD pulse: from 0 V (uic) to 0.85 V in 10 us, up at 1 V/ms to
* 1.25 V, down to 1.05 V in 10 us, then down at 1 V/ms to 0.7 V.
Vsrc src 0 PWL(0 0 10u 0.85 410u 1.25 420u 1.05 770u 0.7)
Rsrc src VRES 10
Rpd PD 0 1k

* DUT
Xref VRES PD VREF NB PG RDY 0 sh_refpg

* Control
.control
set num_threads=1
save v(vres) v(pg)
tran 0.5u 770u uic
set wr_singlescale
set wr_vecnames
wrdata ${data} v(vres) v(pg)
.endc
.end
