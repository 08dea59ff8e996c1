Kemflux div_idle: kf_div in mission mode with the test supply up, and the test_en edges
* selft = 0 is exact while idle; the test interval warms the junctions by 14 K at most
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
* 0 V probe on the divider's own vdd: its idle draw, which the sweep leaves out
Vpdd vdd vdd_div 0
XDUT inp inn div_out idiv vtest vdd_div 0 kf_div selft=0
CLOAD div_out 0 10f

.tran 2p {tstop} 0 4p
.save i(vpdd) v(tenb) v(xdut.vcb) v(xdut.ck1) v(xdut.ck1b) v(xdut.ck2) v(xdut.ck2b) v(xdut.ck3) v(xdut.ck3b)

.control

* device list from ngspice's own expanded netlist (meas/lvstress.py)
listing e > lvstress.lst
shell python3 $ROOT/meas/lvstress.py lvstress.lst --under xdut --lv lv_max_v --lv lv_max_idle_v:0:4e-9 --hbt vce_idle_max_v
source lvstress_run.ctl

* resample on the 2 ps grid first (ton = 4 ns is point 2000); every figure below is
* taken from this plot
linearize

* the run must reach tstop: an aborted transient would leave partial vectors
let tlast = time[length(time)-1]
if tlast < 45.9e-9
  echo "Error: div_idle transient stopped at $&tlast s"
else
  source lvstress_max.ctl
end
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

* idle supply current, 0.5 ns before test_en rises
let idle_vdd = i(vpdd)[1750] * 1e6
echo "idle_vdd_ua = $&idle_vdd"
.endc
.end
