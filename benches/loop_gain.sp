Kemflux core: small-signal loop gain at rest over the tuning range, and the tail's headroom
* T = (G_off - G_on) / G_off at f_on, where G is the real part of the p/n admittance with the
* core on and off and f_on the resonance with it on (the pair's capacitance moves with en)
.include $ROOT/ip/kf_osc.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k
Vcen cens 0 dc {vdd}
Rcen cens cen 1k
Vtune vts 0 dc 0.1
Rtune vts vtune 2k

xosc p n lop lon divp divn vtune vg1 vg2 vg3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd 0 kf_osc
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdp divp 0 cap_cmim w=3.16u l=3.16u
XCdn divn 0 cap_cmim w=3.16u l=3.16u

* AC probe: 1 A into n, out of p
Iac p n dc 0 ac 1

* Each op and .ac solves the operating point; these nodesets, the segmenter's bandgap at its
* working point at tt rounded (the mirror's gate 0.42 V under vdd), start the solver near it
* rather than from scratch, where gmin and source stepping failed at vtune 1.0 V at
* ss_cold_hv with the core on (doc/failures.md)
.nodeset v(xosc.xseg.ra)=0.7 v(xosc.xseg.rb)=0.7 v(xosc.xseg.rg)={vdd-0.42} v(xosc.xseg.rgl)={vdd-0.42} v(xosc.xseg.lt)=0.79

.csparam vtop = {vdd}
.control
setplot const
let tmin = 1e9
let vtmin = -1
let fmin = 0
let vsdmin = 1e9
let nlev = 0
let nbad = 0
let fo = 0
let go = 0
let gf = 0
let vsd = 0
foreach vt 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vtune dc = $vt
  alter vcen dc = $&const.vtop

  * core on: the tail's headroom at rest, then the resonance and its conductance
  op
  let const.vsd = v(xosc.xcore.xs) - v(xosc.ct)
  ac lin 801 12e9 36e9
  let yon = 1 / (v(n) - v(p))
  let bon = imag(yon)
  let gon = real(yon)
  let fon = -1
  let gonf = 1
  meas ac fon when bon=0 cross=1
  meas ac gonf find gon at=fon
  let const.fo = fon
  let const.go = gonf

  * core off
  alter vcen dc = 0
  ac lin 801 12e9 36e9
  let yoff = 1 / (v(n) - v(p))
  let goff = real(yoff)
  let gofff = -1
  meas ac gofff find goff at=$&const.fo
  let const.gf = gofff

  setplot const
  if fo <= 0 or gf <= 0
    echo "error: loop_gain: no resonance or no loss found at vtune $vt"
    let nbad = nbad + 1
  end
  let tl = (gf - go) / gf
  echo "LG vtune=$vt f_on=$&fo t=$&tl vsd_tail=$&vsd"
  let nlev = nlev + 1
  if tl < tmin
    let tmin = tl
    let vtmin = $vt
    let fmin = fo
  end
  if vsd < vsdmin
    let vsdmin = vsd
  end
end
* figures only when every tuning gave one, so that a missing one fails the row
if nbad = 0 and nlev = 19
  let f_ghz = fmin / 1e9
  echo "loop_gain_min = $&tmin"
  echo "loop_gain_vtune_v = $&vtmin"
  echo "loop_gain_f_ghz = $&f_ghz"
  echo "tail_vsd_min_v = $&vsdmin"
else
  echo "error: loop_gain: $&nbad failed tunings of $&nlev"
end
.endc
.end
