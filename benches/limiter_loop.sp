* limiter_loop: sh_limiter loop gain by Tian's probe

* INCLUDE
* Copy of sh_limiter with VLG in series with the shunt gate and ILG into G
* Edit the copy with the cell, because tests/test_limiter_probe.py holds them equal.
.include "benches/sh_limiter_probe.spice"
.include "spice/sh_refpg.spice"

* OPTIONS
.option gmin=1e-15 reltol=1e-4 abstol=1e-15

* PARAMETERS
.param cres=20p

* SOURCES
* Reference of each copy with PD tied to its VRES, so that the operating point has one solution
Vm1 vres1 vrr1 0
Xref1 vrr1 vrr1 vref1 nb1 pg1 rdy1 0 sh_refpg
Vm2 vres2 vrr2 0
Xref2 vrr2 vrr2 vref2 nb2 pg2 rdy2 0 sh_refpg
* Multiplier as a DC feed and an AC resistance. The operating point is found against a voltage:
* VF through RF and LF, RF 20 mV at the case's current; LF (1 GH, above 6 Gohm from 1 Hz) takes
* the feed out of the AC run. With a current source into the clamp's high-gain node (or RF of
* 200 kohm at 1 uA) Newton's method found no solution at ss_cold, and ngspice's fall-backs
* settled off the clamp, at VRES = 0.1 to 1.0 V.
* RN is AC-coupled through 1 F, so the shunt carries I_clamp at DC while the loop sees RN.
VF1 vf1 0 dc 1.8
RF1 vf1 lf1 1k
LF1 lf1 vres1 1e9
RN1 vres1 rb1 10meg
CB1 rb1 0 1
CRES1 vres1 0 {cres}
VF2 vf2 0 dc 1.8
RF2 vf2 lf2 1k
LF2 lf2 vres2 1e9
RN2 vres2 rb2 10meg
CB2 rb2 0 1
CRES2 vres2 0 {cres}

* DUT
* Operating points start near the clamp, because from VRES = 0 the reference can settle unstarted.
.nodeset v(vres1)=1.7 v(vres2)=1.7 v(vref1)=0.4 v(vref2)=0.4 v(nb1)=0.55 v(nb2)=0.55 v(x1.g)=0.5 v(x2.g)=0.5
* Latch and start-up clamp released
.nodeset v(x1.en)=0 v(x2.en)=0 v(x1.enb)=1.7 v(x2.enb)=1.7 v(x1.hold)=0 v(x2.hold)=0 v(x1.r2)=0 v(x2.r2)=0
X1 vres1 vref1 nb1 0 sh_limiter_probe lgv=1 lgi=0
X2 vres2 vref2 nb2 0 sh_limiter_probe lgv=0 lgi=1

* CONTROL
* Copy 1 takes the voltage injection and copy 2 the current injection, combined by Tian's
* formula. The feed adds what the reference draws, found in five passes. A case that settles
* off the clamp (VRES below 1.6 V) has no loop to read: the bench then prints no pm_deg, so the
* row gets no value and fails.
.control
set num_threads=1
set pmw = 1000
set vc200u = 0
set vc1u = 0
set offclamp = 0
* The operating point does not depend on RN (AC-coupled), so it is found once a current.
foreach ic 1e-6 1e-5 5e-5 1e-4 2e-4 5e-4
* RF is about three times the clamp's slope resistance (14 mV a decade of current at ss_cold),
* so each pass takes the current's error down about fourfold. The current is printed.
  let rf = 0.02/$ic
  alter rf1 = $&rf
  alter rf2 = $&rf
  let vf = 1.75 + 0.02
  let pass = 0
  while pass < 4
    alter vf1 dc = vf
    alter vf2 dc = vf
    op
    let vf = v(vres1) + rf*($ic + i(vm1))
    let pass = pass + 1
  end
* The AC runs below find their operating point again from the last pass's VF.
  alter vf1 dc = vf
  alter vf2 dc = vf
  op
  let iclamp = -i(vf1) - i(vm1)
  set icls = "$&iclamp"
  let vres_op = v(vres1)
  let vrf = v(vref1)
  set vrfs = "$&vrf"
  let irf = i(vm1)
  set irfs = "$&irf"
  set vop = "$&vres_op"
  if vres_op < 1.6
    let noff = $offclamp + 1
    set offclamp = "$&noff"
  end
  if $ic = 2e-4
    set vc200u = "$&vres_op"
  end
  if $ic = 1e-6
    set vc1u = "$&vres_op"
  end
  foreach rn 2e3 1e4 10e6
    alter rn1 = $rn
    alter rn2 = $rn
    ac dec 20 1 1e10
    let tv = -v(x1.g)/v(x1.gs)
    let ilp = i(v.x2.vlg)
    let ti = (1 - ilp)/ilp
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tm = abs(tl)
    let tp = cph(tl)*180/pi
    let np = length(tm)
    let pmc = 1000
    let k = 1
    while k < np
      if tm[k-1] >= 1
        if tm[k] < 1
          let fr = (ln(tm[k-1]))/(ln(tm[k-1]) - ln(tm[k]))
          let phc = tp[k-1] + fr*(tp[k] - tp[k-1])
          let pmk = 180 + phc
          if pmk < pmc
            let pmc = pmk
          end
        end
      end
      let k = k + 1
    end
* A case whose |T| never reaches 1 is stable and reads PM = 180.
    if pmc = 1000
      let pmc = 180
    end
    let tdc = tm[0]
    echo "case rn=$rn ic=$ic iclamp=$icls vres=$vop vref=$vrfs iref=$irfs t0=$&tdc pm=$&pmc"
    let pw = $pmw
    if pmc < pw
      set pmw = "$&pmc"
    end
  end
end
if $offclamp = 0
  echo "pm_deg = $pmw"
else
  echo "limiter_loop: $offclamp of the six currents settled off the clamp; no phase margin is read"
end
echo "vclamp_200ua_v = $vc200u"
echo "vclamp_1ua_v = $vc1u"
.endc

.end
