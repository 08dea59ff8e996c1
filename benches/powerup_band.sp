Kemflux powerup_band: the band's ends from the state that a power-up reaches
* Three runs of one circuit, one mismatch sample (alterparam and reset keep it):
*  1. the operating point solved from scratch, for the ladder top's reference;
*  2. power-up: vdd and ibias ramped together from zero over 100 ns, en low, vtune 0.55 V,
*     25 us with steps of at most 5 ns (the gate drives settle within 10 us);
*  3. the oscillator from that state: the segmenter's bandgap nodes start where the power-up
*     left them (.ic, without uic, so the rest is solved around them), en rises at 0.5 ns,
*     vtune 0.1 V, then 1.0 V from 8 ns, as the sweep's first and last levels (trap, 0.5 ps).
.include $ROOT/ip/kf_osc.spice

* run parameters: the defaults are the power-up's (pu = 1: vdd and ibias from zero); the
* control section sets the others
.param pu=1 ten=1 vt0=0.55 dvt=0 icp=0 tramp=100n
.param ic_ra=0 ic_rb=0 ic_rq=0 ic_r1a=0 ic_r1b=0 ic_rg=0 ic_rz=0 ic_od=0 ic_ot=0
.param ic_sx=0 ic_sc=0 ic_rgm=0 ic_rgl=0 ic_lt=0

* supplies behind 0.1 ohm, as in the sweep; ibias follows vdd
Vdd  vdds 0 pwl(0 {vdd * (1 - pu)} {tramp} {vdd})
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias pwl(0 {100u * (1 - pu)} {tramp} 100u)
Rbias vdd ibias 10meg

* en low through the power-up; in the third run it rises at 0.5 ns with a 50 ps edge
Ven ens 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})
Ren ens en 1k
Vten tens 0 0
Rten tens test_en 1k

* vtune through the loop filter's 2 kohm: 0.55 V while powering up; 0.1 V then 1.0 V
Btune vts 0 V = {vt0} + {dvt} * 1e10 * (uramp(time - 8n) - uramp(time - 8.1n))
Rtune vts vtune 2k

* the oscillator and its neighbours as in the sweep
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc enc test_en idiv vdd 0 kf_osc
XCI1 divp ck1 cap_cmim w=8.2u l=8.2u
XCI2 divn ck1b cap_cmim w=8.2u l=8.2u
XRI1 ck1 vcb 0 rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb 0 rppd w=0.5u l=3.8u b=0
XRV1 vtest vcb 0 rppd w=0.5u l=17.5u b=0
XRV2 vcb 0 0 rppd w=0.5u l=20.2u b=0
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u

* the state of kf_seg's bandgap, all zero for the power-up, which starts at vdd = 0; the
* sweep's 50 mV kick on p for the oscillator's run; the bandgap's nodes here, the ic_ params
* above and the foreach list below name the same nodes and move together
.ic v(xosc.xseg.ra)={ic_ra} v(xosc.xseg.rb)={ic_rb} v(xosc.xseg.rq)={ic_rq}
+ v(xosc.xseg.r1a)={ic_r1a} v(xosc.xseg.r1b)={ic_r1b} v(xosc.xseg.rg)={ic_rg}
+ v(xosc.xseg.rz)={ic_rz} v(xosc.xseg.od)={ic_od} v(xosc.xseg.ot)={ic_ot}
+ v(xosc.xseg.sx)={ic_sx} v(xosc.xseg.sc)={ic_sc} v(xosc.xseg.rgm)={ic_rgm}
+ v(xosc.xseg.rgl)={ic_rgl} v(xosc.xseg.lt)={ic_lt}
+ v(p)={icp} v(n)=0

* the sweep's method and step for the oscillator
.options method=trap
.control

* 1. from scratch, at the corner's supply
alterparam pu = 0
reset
op
let lt_op = v(xosc.xseg.lt)
print lt_op

* 2. power-up; gear for the start-up's fast hand-over
alterparam pu = 1
reset
option method=gear
tran 5n 25u 0 5n
let last = length(time) - 1
let lt_pu = v(xosc.xseg.lt)[last]
let vg1_pu = v(vg1)[last]
let vg2_pu = v(vg2)[last]
let vg3_pu = v(vg3)[last]
print lt_pu vg1_pu vg2_pu vg3_pu
foreach node ra rb rq r1a r1b rg rz od ot sx sc rgm rgl lt
  let icv = v(xosc.xseg.$node)[last]
  alterparam ic_$node = $&icv
end

* 3. the oscillator from that state
alterparam pu = 0
alterparam icp = 0.05
alterparam ten = 0.5n
alterparam vt0 = 0.1
alterparam dvt = 0.9
reset
option method=trap
tran 0.5p 16n 0 0.5p
let vd = v(p) - v(n)
wrdata powerup_band.dat vd v(vg1) v(vg2) v(vg3) v(xosc.xseg.lt)
.endc
.end
