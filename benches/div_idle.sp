* div_idle: kf_div in mission mode with the test supply up, and the test_en edges
* Kemflux architecture, sections Modes and Blocks (kf_div); design review DR-9, DR-10.
* Mission mode: idiv = 0 (test_en low), vtest = {vtest} (the project rows run it at
* 2.625 V), vdd = {vdd}, and B2 driving the input as in mission mode (0.3 V peak
* differential at 24 GHz through 200 ohm). At ton test_en rises and idiv turns on through
* a PMOS source and series switch like the bias block's idiv branch; at toff it falls
* again, and the run ends in mission mode, so both edges are covered. The divider's
* bias lines carry about 2 pF of mirror gates each (idiv: the sg13_lv tails, nbh: the
* sg13_hv ones), so from 100 uA the tails take about 20 ns to come fully on: the test
* interval is 30 ns, and the run ends 12 ns after test_en falls.
* Figures, from the transient (no operating point is used):
*   vce_idle_max_v      largest collector-emitter voltage of any of the 40 HBTs of kf_div,
*                       whole run (idle, both edges, the test interval)
*   lv_max_v            largest voltage across any terminal pair (d, g, s, b) of any
*                       sg13_lv device of kf_div, whole run
*   lv_max_idle_v       the same, mission mode before ton only
*   ck_base_idle_min_v  lowest clock-pair base of the three HBT /2 (vcb, ck2, ck3 and their
*                       complements) in mission mode before ton: held from vtest, not floating
*   ck_base_end_v       the same at the end of the run, after test_en fell
* The 205 sg13_lv terminal pairs below were listed from the flattened cells of kf_div
* (ip/kf_div*.spice, kf_latch_*, kf_lvl, kf_cml2cmos: 72 sg13_lv devices); a device
* added to kf_div must be added here. A node named wrongly stops the run with an error.
* Self-heating: selft = 0. With test_en low no HBT carries current, so this is exact
* there (and the model stalls at zero current with it on). In the 8 ns test interval
* the junctions would warm by at most P x Rth = 1.2 mW x 11 K/mW = 14 K, about
* 25 mV of Vbe, which moves no collector-emitter voltage here by more than that.
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice

.param ton=4n toff=34n tstop=46n fidle=24e9
* supplies
VDD vdd 0 {vdd}
VTEST vtest 0 {vtest}
* idiv: a 100 uA PMOS reference (bench side), a 16u/0.5u PMOS copy and an 8u/0.13u PMOS
* series switch, as in the bias block; tenb is test_en inverted, 50 ps edges
IREF pgb 0 100u
XMP0 pgb pgb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.4u ps=25.4u
XMPD xd pgb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.4u ps=25.4u
XMSD idiv tenb xd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.04p pd=9.4u ps=14u
VTENB tenb 0 PWL(0 {vdd} {ton} {vdd} {ton+50p} 0 {toff} 0 {toff+50p} {vdd})
* B2's output as in mission mode: 0.15 V per side open-circuit, 200 ohm, 10 fF
VINP sp 0 SIN({vdd-0.2} 0.15 {fidle})
VINN sn 0 SIN({vdd-0.2} -0.15 {fidle})
RSP sp inp 200
RSN sn inn 200
CSP inp 0 10f
CSN inn 0 10f
* the divider, self-heating off (see above)
XDUT inp inn div_out idiv vtest vdd 0 kf_div selft=0
CLOAD div_out 0 10f

.tran 2p {tstop} 0 4p
.save v(vtest) v(vdd) v(tenb) v(xdut.vcb) v(xdut.ck1) v(xdut.ck1b) v(div_out) v(idiv) v(vdd) v(xdut.c4) v(xdut.c4b) v(xdut.c5) v(xdut.c5b) v(xdut.c6) v(xdut.c6b) v(xdut.c7) v(xdut.c7b) v(xdut.c8) v(xdut.c8b) v(xdut.ck2) v(xdut.ck2b) v(xdut.ck3) v(xdut.ck3b) v(xdut.ic2c) v(xdut.ilvl) v(xdut.nbh) v(xdut.pb) v(xdut.q1) v(xdut.q1b) v(xdut.q2) v(xdut.q2b) v(xdut.q3) v(xdut.q3b) v(xdut.xcc.x) v(xdut.xcc.y) v(xdut.xcc.z) v(xdut.xd1.mq) v(xdut.xd1.mqb) v(xdut.xd1.tm) v(xdut.xd1.ts) v(xdut.xd1.xlm.e1) v(xdut.xd1.xlm.e2) v(xdut.xd1.xls.e1) v(xdut.xd1.xls.e2) v(xdut.xd2.mq) v(xdut.xd2.mqb) v(xdut.xd2.tm) v(xdut.xd2.ts) v(xdut.xd2.xlm.e1) v(xdut.xd2.xlm.e2) v(xdut.xd2.xls.e1) v(xdut.xd2.xls.e2) v(xdut.xd3.mq) v(xdut.xd3.mqb) v(xdut.xd3.tm) v(xdut.xd3.ts) v(xdut.xd3.xlm.e1) v(xdut.xd3.xlm.e2) v(xdut.xd3.xls.e1) v(xdut.xd3.xls.e2) v(xdut.xd4.mq) v(xdut.xd4.mqb) v(xdut.xd4.tm) v(xdut.xd4.ts) v(xdut.xd4.xlm.e1) v(xdut.xd4.xlm.e2) v(xdut.xd4.xls.e1) v(xdut.xd4.xls.e2) v(xdut.xd5.mq) v(xdut.xd5.mqb) v(xdut.xd5.tm) v(xdut.xd5.ts) v(xdut.xd5.xlm.e1) v(xdut.xd5.xlm.e2) v(xdut.xd5.xls.e1) v(xdut.xd5.xls.e2) v(xdut.xd6.mq) v(xdut.xd6.mqb) v(xdut.xd6.tm) v(xdut.xd6.ts) v(xdut.xd6.xlm.e1) v(xdut.xd6.xlm.e2) v(xdut.xd6.xls.e1) v(xdut.xd6.xls.e2) v(xdut.xd7.mq) v(xdut.xd7.mqb) v(xdut.xd7.tm) v(xdut.xd7.ts) v(xdut.xd7.xlm.e1) v(xdut.xd7.xlm.e2) v(xdut.xd7.xls.e1) v(xdut.xd7.xls.e2) v(xdut.xlv.gn) v(xdut.xlv.gp)

.control
run
* resample on the 2 ps grid first (ton = 4 ns is point 2000); every figure below is
* taken from this plot
linearize
* the run must reach tstop: an aborted transient would leave partial vectors
let tlast = time[length(time)-1]
if tlast < 45.9e-9
  echo "Error: div_idle transient stopped at $&tlast s"
end
* HBT collector-emitter voltages, whole run
let vcem = 0
let x = vecmax(v(xdut.xd1.mqb)-v(xdut.xd1.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.mq)-v(xdut.xd1.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.mqb)-v(xdut.xd1.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.mq)-v(xdut.xd1.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.xlm.e1)-v(xdut.xd1.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.xlm.e2)-v(xdut.xd1.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q1b)-v(xdut.xd1.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q1)-v(xdut.xd1.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q1b)-v(xdut.xd1.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q1)-v(xdut.xd1.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.xls.e1)-v(xdut.xd1.ts))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd1.xls.e2)-v(xdut.xd1.ts))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(vtest)-v(xdut.ck2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(vtest)-v(xdut.ck2b))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.mqb)-v(xdut.xd2.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.mq)-v(xdut.xd2.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.mqb)-v(xdut.xd2.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.mq)-v(xdut.xd2.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.xlm.e1)-v(xdut.xd2.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.xlm.e2)-v(xdut.xd2.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q2b)-v(xdut.xd2.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q2)-v(xdut.xd2.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q2b)-v(xdut.xd2.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q2)-v(xdut.xd2.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.xls.e1)-v(xdut.xd2.ts))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd2.xls.e2)-v(xdut.xd2.ts))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(vtest)-v(xdut.ck3))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(vtest)-v(xdut.ck3b))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.mqb)-v(xdut.xd3.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.mq)-v(xdut.xd3.xlm.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.mqb)-v(xdut.xd3.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.mq)-v(xdut.xd3.xlm.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.xlm.e1)-v(xdut.xd3.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.xlm.e2)-v(xdut.xd3.tm))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q3b)-v(xdut.xd3.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q3)-v(xdut.xd3.xls.e1))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q3b)-v(xdut.xd3.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.q3)-v(xdut.xd3.xls.e2))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.xls.e1)-v(xdut.xd3.ts))
let vcem = (vcem+x+abs(vcem-x))/2
let x = vecmax(v(xdut.xd3.xls.e2)-v(xdut.xd3.ts))
let vcem = (vcem+x+abs(vcem-x))/2
echo "vce_idle_max_v = $&vcem"
* sg13_lv terminal pairs, whole run
let lvm = 0
let x = vecmax(abs(0-v(div_out)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(idiv)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c4)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c4b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c5)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c5b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c6)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c6b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c7)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c7b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c8)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.c8b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.ic2c)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.ilvl)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.pb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xcc.x)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xcc.y)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xcc.z)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd4.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd5.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd6.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xd7.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xlv.gn)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(0-v(xdut.xlv.gp)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(div_out)-v(vdd)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(div_out)-v(xdut.xcc.z)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.ic2c)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.ilvl)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.pb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd4.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd4.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd5.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd5.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd6.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd6.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd7.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(idiv)-v(xdut.xd7.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(vdd)-v(xdut.nbh)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(vdd)-v(xdut.pb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(vdd)-v(xdut.xcc.x)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(vdd)-v(xdut.xcc.y)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(vdd)-v(xdut.xcc.z)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.ilvl)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.xd4.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.xd4.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.xd4.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4)-v(xdut.xlv.gn)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.ilvl)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.xd4.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.xd4.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.xd4.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c4b)-v(xdut.xlv.gp)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.c5b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd4.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd4.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd4.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd5.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd5.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5)-v(xdut.xd5.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd4.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd4.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd4.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd5.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd5.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd5.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c5b)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.c6b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd5.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd5.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd5.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd6.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd6.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6)-v(xdut.xd6.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd5.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd5.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd5.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd6.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd6.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd6.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c6b)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.c7b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd6.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd6.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd6.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd7.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd7.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7)-v(xdut.xd7.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd6.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd6.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd6.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd7.tm)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd7.ts)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd7.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c7b)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.c8b)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.ic2c)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xcc.x)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xd7.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xd7.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8)-v(xdut.xd7.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.ic2c)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xcc.y)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xd7.mq)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xd7.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.c8b)-v(xdut.xd7.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.ic2c)-v(xdut.xcc.x)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.ic2c)-v(xdut.xcc.y)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.ilvl)-v(xdut.xlv.gn)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.ilvl)-v(xdut.xlv.gp)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.nbh)-v(xdut.pb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xcc.x)-v(xdut.xcc.y)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xcc.y)-v(xdut.xcc.z)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)-v(xdut.xd4.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)-v(xdut.xd4.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)-v(xdut.xd4.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.tm)-v(xdut.xd4.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.tm)-v(xdut.xd4.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.ts)-v(xdut.xd4.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd4.ts)-v(xdut.xd4.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)-v(xdut.xd5.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)-v(xdut.xd5.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)-v(xdut.xd5.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.tm)-v(xdut.xd5.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.tm)-v(xdut.xd5.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.ts)-v(xdut.xd5.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd5.ts)-v(xdut.xd5.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)-v(xdut.xd6.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)-v(xdut.xd6.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)-v(xdut.xd6.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.tm)-v(xdut.xd6.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.tm)-v(xdut.xd6.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.ts)-v(xdut.xd6.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd6.ts)-v(xdut.xd6.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)-v(xdut.xd7.mqb)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)-v(xdut.xd7.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)-v(xdut.xd7.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.tm)-v(xdut.xd7.xlm.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.tm)-v(xdut.xd7.xlm.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.ts)-v(xdut.xd7.xls.e1)))
let lvm = (lvm+x+abs(lvm-x))/2
let x = vecmax(abs(v(xdut.xd7.ts)-v(xdut.xd7.xls.e2)))
let lvm = (lvm+x+abs(lvm-x))/2
echo "lv_max_v = $&lvm"
* mission mode before ton (points 0 to 2000)
let lvmi = 0
let x = vecmax(abs(v(div_out)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ic2c)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ilvl)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.pb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xcc.x)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xcc.y)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xcc.z)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xlv.gn)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xlv.gp)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(div_out)[0,2000]-v(vdd)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(div_out)[0,2000]-v(xdut.xcc.z)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.ic2c)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.ilvl)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.pb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd4.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd4.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd5.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd5.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd6.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd6.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd7.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(idiv)[0,2000]-v(xdut.xd7.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(vdd)[0,2000]-v(xdut.nbh)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(vdd)[0,2000]-v(xdut.pb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(vdd)[0,2000]-v(xdut.xcc.x)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(vdd)[0,2000]-v(xdut.xcc.y)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(vdd)[0,2000]-v(xdut.xcc.z)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.ilvl)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.xd4.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.xd4.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.xd4.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4)[0,2000]-v(xdut.xlv.gn)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.ilvl)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.xd4.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.xd4.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.xd4.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c4b)[0,2000]-v(xdut.xlv.gp)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.c5b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd4.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd4.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd4.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd5.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd5.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5)[0,2000]-v(xdut.xd5.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd4.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd4.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd4.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd5.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd5.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd5.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c5b)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.c6b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd5.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd5.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd5.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd6.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd6.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6)[0,2000]-v(xdut.xd6.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd5.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd5.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd5.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd6.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd6.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd6.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c6b)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.c7b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd6.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd6.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd6.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd7.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd7.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7)[0,2000]-v(xdut.xd7.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd6.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd6.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd6.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd7.tm)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd7.ts)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd7.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c7b)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.c8b)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.ic2c)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xcc.x)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xd7.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xd7.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8)[0,2000]-v(xdut.xd7.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.ic2c)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xcc.y)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xd7.mq)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xd7.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.c8b)[0,2000]-v(xdut.xd7.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ic2c)[0,2000]-v(xdut.xcc.x)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ic2c)[0,2000]-v(xdut.xcc.y)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ilvl)[0,2000]-v(xdut.xlv.gn)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.ilvl)[0,2000]-v(xdut.xlv.gp)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.nbh)[0,2000]-v(xdut.pb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xcc.x)[0,2000]-v(xdut.xcc.y)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xcc.y)[0,2000]-v(xdut.xcc.z)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)[0,2000]-v(xdut.xd4.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)[0,2000]-v(xdut.xd4.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mq)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)[0,2000]-v(xdut.xd4.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.mqb)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.tm)[0,2000]-v(xdut.xd4.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.tm)[0,2000]-v(xdut.xd4.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.ts)[0,2000]-v(xdut.xd4.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd4.ts)[0,2000]-v(xdut.xd4.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)[0,2000]-v(xdut.xd5.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)[0,2000]-v(xdut.xd5.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mq)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)[0,2000]-v(xdut.xd5.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.mqb)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.tm)[0,2000]-v(xdut.xd5.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.tm)[0,2000]-v(xdut.xd5.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.ts)[0,2000]-v(xdut.xd5.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd5.ts)[0,2000]-v(xdut.xd5.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)[0,2000]-v(xdut.xd6.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)[0,2000]-v(xdut.xd6.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mq)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)[0,2000]-v(xdut.xd6.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.mqb)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.tm)[0,2000]-v(xdut.xd6.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.tm)[0,2000]-v(xdut.xd6.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.ts)[0,2000]-v(xdut.xd6.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd6.ts)[0,2000]-v(xdut.xd6.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)[0,2000]-v(xdut.xd7.mqb)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)[0,2000]-v(xdut.xd7.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mq)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)[0,2000]-v(xdut.xd7.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.mqb)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.tm)[0,2000]-v(xdut.xd7.xlm.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.tm)[0,2000]-v(xdut.xd7.xlm.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.ts)[0,2000]-v(xdut.xd7.xls.e1)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
let x = vecmax(abs(v(xdut.xd7.ts)[0,2000]-v(xdut.xd7.xls.e2)[0,2000]))
let lvmi = (lvmi+x+abs(lvmi-x))/2
echo "lv_max_idle_v = $&lvmi"
let ckmin = vecmin(v(xdut.vcb)[0,2000])
let ckend = v(xdut.vcb)[length(time)-1]
foreach n xdut.ck1 xdut.ck1b xdut.ck2 xdut.ck2b xdut.ck3 xdut.ck3b
  let x = vecmin(v($n)[0,2000])
  let ckmin = (ckmin+x-abs(ckmin-x))/2
  let x = v($n)[length(time)-1]
  let ckend = (ckend+x-abs(ckend-x))/2
end
echo "ck_base_idle_min_v = $&ckmin"
echo "ck_base_end_v = $&ckend"
.endc
.end
