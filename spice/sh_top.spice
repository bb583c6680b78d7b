* sh_top: seriesharvester 433 MHz RF-to-DC harvester macro
.subckt sh_top RFP RFN VRES VOUT PG RDY PD VSS

* MULTIPLIER
Xmult RFP RFN VRES VSS sh_mult

* RESERVOIR
* 20 pF holds the wake-up charge of 24 pC to 1.22 V.
XCres VRES VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* SHUNT LIMITER
Xlim VRES VREF NB VSS sh_limiter

* REFERENCE AND POWER GOOD
Xref VRES PD VREF NB PG RDY VSS sh_refpg

* LOAD SWITCH
* The keeper-leaker that holds an undriven PD low is inside sh_switch.
Xsw VRES VOUT PG PD VSS sh_switch
.ends sh_top
