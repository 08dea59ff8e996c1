Kemflux fine: the oscillator's tuning curve from .ac, vtune 0.1 to 1.0 V in 5 mV steps
* The core's large-signal C_eff comes from three calibration transients (doc/benches.md)
.include $ROOT/ip/kf_osc.spice
.param vcal=0.55

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtest 0 {vtest}
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k

* the core's own enable: 0 V for the scans, vdd for the calibration transient
Vcen cens 0 dc 0
Rcen cens cen 1k
Vt vts 0 dc 0.1

* threshold probe: one switch finger at 1 uA/um, as in seg_dc
XMth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.7u ps=5.7u
Ith vdd vth 2.5u

* the calibration point, read by the control section
Vcal vcalx 0 dc {vcal}
Rt vts vtune 2k

* ---- the oscillator (ip/kf_osc.spice), no divider; the core on its own enable cen
xosc  p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd 0 kf_osc

* mixer inputs
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u

* divider input coupling, as in kf_div (its idle first stage left out)
XCI1 divp ck1 cap_cmim w=8.2u l=8.2u
XCI2 divn ck1b cap_cmim w=8.2u l=8.2u
XRI1 ck1 vcb 0 rppd w=0.5u l=3.8u b=0
XRI2 ck1b vcb 0 rppd w=0.5u l=3.8u b=0
XRV1 vtest vcb 0 rppd w=0.5u l=17.5u b=0
XRV2 vcb 0 0 rppd w=0.5u l=20.2u b=0

* AC probe: 1 A into n, out of p; Z_pn = v(n) - v(p)
Iac p n dc 0 ac 1
.ic v(p)=0.05 v(n)=0
* Each .ac solves its operating point; these nodesets, the segmenter's bandgap at its working
* point at tt rounded (the mirror's gate 0.42 V under vdd), start the solver near it rather
* than from scratch (doc/failures.md, the fine bench's entry).
.nodeset v(xosc.xseg.ra)=0.7 v(xosc.xseg.rb)=0.7 v(xosc.xseg.rg)={vdd-0.42} v(xosc.xseg.rgl)={vdd-0.42} v(xosc.xseg.lt)=0.79

* trap: gear at this step read f 0.5% and the swing 1.2% low (doc/ci_time.md)
.options method=trap
.control
setplot const
let npts = 181
let k = 0
let vv = 0
let f0c = -1
let fprev = -1
let fa = 0
let fb = 0
let nbad = 0
let vddv = 0
let vthv = 0
let vc = 0
let cv = 0
let vcals = vector(3)
let fosc = vector(3)
let ceff = vector(3)
let ta = -1
let tb = -2

* ---- 1. gate voltages along vtune, core off, and the calibration points
save v(vg1) v(vg2) v(vg3) v(vth) v(vdd) v(vcalx)
dc vt 0.1 1.0 0.005
wrdata fine_seg.dat v(vg1) v(vg2) v(vg3)
let const.vddv = v(vdd)[0]
let const.vthv = v(vth)[0]
let const.vcals[2] = v(vcalx)[0]
let vc = const.vthv + 0.08
let below = v(vg1) lt vc
let const.vcals[0] = 0.1 + 0.005 * mean(below) * length(below)
let vc = const.vthv + 0.2
let below = v(vg1) lt vc
let const.vcals[1] = 0.1 + 0.005 * mean(below) * length(below)
setplot const
if vcals[1] > 0.45
  echo "error: fine: vg1 does not pass 200 mV above the switch threshold below vtune 0.45 V"
  let nbad = nbad + 1
  let vcals[1] = 0.45
end
if vcals[0] > vcals[1] - 0.05
  echo "error: fine: the first two calibration points are closer than 50 mV"
  let nbad = nbad + 1
  let vcals[0] = vcals[1] - 0.05
end

* ---- 2. the oscillator at each calibration point
* A reset follows each transient, or the next operating point can converge to a false
* state. Written out, not looped: a foreach here once crashed ngspice (a double free).
setplot const
let vc = vcals[0]
alter vt dc = $&vc
alter vcen dc = $&vddv
save v(p) v(n)
tran 1p 6.5n 0 1p
let vd = v(p) - v(n)
wrdata fine_cal_tran0.dat vd
let const.ta = -1
let const.tb = -2
meas tran ta when vd=0 rise=1 td=4.5n
meas tran tb when vd=0 rise=41 td=4.5n
let const.fosc[0] = 40 / (tb - ta)
setplot const
reset
if fosc[0] < 15e9
  echo "error: fine: the calibration transient at vtune $&vc did not oscillate"
  let nbad = nbad + 1
  let fosc[0] = 24e9
end
setplot const
let vc = vcals[1]
alter vt dc = $&vc
alter vcen dc = $&vddv
save v(p) v(n)
tran 1p 6.5n 0 1p
let vd = v(p) - v(n)
wrdata fine_cal_tran1.dat vd
let const.ta = -1
let const.tb = -2
meas tran ta when vd=0 rise=1 td=4.5n
meas tran tb when vd=0 rise=41 td=4.5n
let const.fosc[1] = 40 / (tb - ta)
setplot const
reset
if fosc[1] < 15e9
  echo "error: fine: the calibration transient at vtune $&vc did not oscillate"
  let nbad = nbad + 1
  let fosc[1] = 24e9
end
setplot const
let vc = vcals[2]
alter vt dc = $&vc
alter vcen dc = $&vddv
save v(p) v(n)
tran 1p 6.5n 0 1p
let vd = v(p) - v(n)
wrdata fine_cal_tran2.dat vd
let const.ta = -1
let const.tb = -2
meas tran ta when vd=0 rise=1 td=4.5n
meas tran tb when vd=0 rise=41 td=4.5n
let const.fosc[2] = 40 / (tb - ta)
setplot const
reset
if fosc[2] < 15e9
  echo "error: fine: the calibration transient at vtune $&vc did not oscillate"
  let nbad = nbad + 1
  let fosc[2] = 24e9
end

* ---- 3. the rest of the circuit at each calibration point, core off: C_eff
set wr_singlescale
set appendwrite
shell rm -f fine_cal_ac.dat fine_ac.dat
foreach kc 0 1 2
  setplot const
  let vc = vcals[$kc]
  alter vt dc = $&vc
  let fa = fosc[$kc] - 30e6
  let fb = fosc[$kc] + 30e6
  save v(p) v(n)
  ac lin 61 $&fa $&fb
  let zr = real(v(n) - v(p))
  let zi = imag(v(n) - v(p))
  let yc = 1 / (v(n) - v(p))
  let const.ceff[$kc] = -imag(yc[30]) / (2 * pi * const.fosc[$kc])
  let vtc = zr * 0 + const.vc
  wrdata fine_cal_ac.dat vtc zr zi
  setplot const
end
let vc = vcals[0]
echo "fine_deck_cal1_vt_v = $&vc"
let vc = vcals[1]
echo "fine_deck_cal2_vt_v = $&vc"
let vc = vcals[2]
echo "fine_deck_cal3_vt_v = $&vc"

* ---- 4. the oscillator's resonance at each tuning point, C_eff taken between the
* calibration points in proportion to vtune, and held beyond them
while k < npts
  setplot const
  let vv = 0.1 + 0.005 * k
  let cv = ceff[0] + (ceff[1] - ceff[0]) * (vv - vcals[0]) / (vcals[1] - vcals[0])
  if vv > vcals[1]
    let cv = ceff[1] + (ceff[2] - ceff[1]) * (vv - vcals[1]) / (vcals[2] - vcals[1])
  end
  if vv < vcals[0]
    let cv = ceff[0]
  end
  if vv > vcals[2]
    let cv = ceff[2]
  end
  alter vt dc = $&vv
  * the zero near the previous point's (5 mV moves it by under 60 MHz); else the whole range
  if fprev > 0
    let fa = fprev - 300e6
    let fb = fprev + 300e6
    ac lin 13 $&fa $&fb
    let yi = imag(1 / (v(n) - v(p))) + 2 * pi * real(frequency) * const.cv
    meas ac f0c when yi=0 rise=1
  end
  if f0c < 0
    ac lin 141 18e9 32e9
    let yi = imag(1 / (v(n) - v(p))) + 2 * pi * real(frequency) * const.cv
    meas ac f0c when yi=0 rise=1
  end
  let const.fprev = f0c
  if f0c < 0
    echo "error: no zero of Im(Y_pn) + w C_eff in 18..32 GHz at vtune = $&vv"
    let nbad = nbad + 1
  else
    let fa = f0c - 30e6
    let fb = f0c + 30e6
    ac lin 61 $&fa $&fb
    let zr = real(v(n) - v(p))
    let zi = imag(v(n) - v(p))
    let vtc = zr * 0 + vv
    wrdata fine_ac.dat vtc zr zi
  end
  setplot const
  let f0c = -1
  let k = k + 1
end
echo "fine_points = $&k"
echo "fine_failed = $&nbad"
.endc
.end
