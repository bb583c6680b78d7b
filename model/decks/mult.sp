* model bench: sh_mult alone, each line at +-vd/2 around 0 V, VRES held at vout

* Include
.include "${header}"
.include "${netlist}"

* Parameters
.param f=433e6 vd=${vd} vout=${vout}

* Sources
Vp linep 0 SIN(0 {vd/2} {f})
Vn linen 0 SIN(0 {-vd/2} {f})
Rp linep RFP 2
Rn linen RFN 2
Vhold hold 0 {vout}
Rhold VRES hold 2

* DUT
Xmult RFP RFN VRES 0 sh_mult

* Presets
.ic v(VRES)={vout}
${presets}

* Control
.control
set num_threads=1
save v(rfp) v(rfn) v(vres) i(vp) i(vn) i(vhold) ${probes}
tran 0.1n ${tstop} 0 50p
set wr_singlescale
set wr_vecnames
wrdata ${data} v(rfp) v(rfn) v(vres) i(vp) i(vn) i(vhold) ${probes}
.endc
.end
