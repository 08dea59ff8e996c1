Kemflux seg_dc: kf_seg transfer, vtune -0.3 to 1.0 V, loaded by three tuning-switch replicas
* The stage-current figures probe schematic device names, so run them with --schematic

Vdd vdd 0 {vdd}

* bias as in the top cell: ibias 100 uA with 10 Mohm into kf_bias, whose iseg feeds kf_seg;
* kf_bias runs from its own copy of the supply so that i_ma is kf_seg's current alone
Vdb vdb 0 {vdd}
Ibias vdb ibias 100u
Rbias vdb ibias 10meg
Xbias ibias vdb 0 icore ibuf iseg idiv vdb 0 kf_bias

* the other outputs into diodes like their blocks' references
XMic icore icore 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 ad=6p as=6p pd=40u ps=40u
XMib ibuf ibuf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
XMid idiv idiv 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u

* vtune: a DC source for the .dc; for the transient, the sweep bench's staircase (0.1 to
* 1.0 V in 50 mV levels, the first held 6 ns, then 4 ns each, 100 ps ramps), through 2 kohm
Vt vts 0 dc 0.5 pwl(0 0.1 6n 0.1 6.1n 0.15 10.0n 0.15 10.1n 0.20 14.0n 0.20 14.1n 0.25 
+ 18.0n 0.25 18.1n 0.30 22.0n 0.30 22.1n 0.35 26.0n 0.35 26.1n 0.40 30.0n 0.40 
+ 30.1n 0.45 34.0n 0.45 34.1n 0.50 38.0n 0.50 38.1n 0.55 42.0n 0.55 42.1n 0.60 
+ 46.0n 0.60 46.1n 0.65 50.0n 0.65 50.1n 0.70 54.0n 0.70 54.1n 0.75 58.0n 0.75 
+ 58.1n 0.80 62.0n 0.80 62.1n 0.85 66.0n 0.85 66.1n 0.90 70.0n 0.90 70.1n 0.95 
+ 74.0n 0.95 74.1n 1.00 78.0n 1.00)
Rt vts vtune 2k

Xdut vtune vg1 vg2 vg3 iseg vdd 0 kf_seg

* tuning switches, as in kf_core: source and drain at 0 V
XMs1 0 vg1 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 0 vg2 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 0 vg3 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u

* gate wires, as in the top cell (cw_vg*)
XCw1 vg1 0 cparasitic c=10f
XCw2 vg2 0 cparasitic c=10f
XCw3 vg3 0 cparasitic c=10f

* threshold probe: one switch finger at 1 uA/um
XMth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.7u ps=5.7u
Ith vdd vth 2.5u

.control
save v(vg1) v(vg2) v(vg3) v(vth) v(vtune) i(vdd)
save @n.xdut.xm1k.nsg13_lv_nmos[ids] @n.xdut.xm1v.nsg13_lv_pmos[ids]
save @n.xdut.xm2nk.nsg13_lv_nmos[ids] @n.xdut.xm2pk.nsg13_lv_nmos[ids]
save @n.xdut.xm2tk.nsg13_lv_pmos[ids] @n.xdut.xm2pv.nsg13_lv_pmos[ids]
save @n.xdut.xm3nk.nsg13_lv_nmos[ids] @n.xdut.xm3tk.nsg13_lv_pmos[ids]
save @n.xdut.xm2t.nsg13_lv_nmos[ids] @n.xdut.xm2v.nsg13_lv_nmos[ids]
save @n.xdut.xm2pt.nsg13_lv_pmos[ids]

* every measure starts from a value that cannot pass, and is checked after
setplot const
let nbad = 0
dc vt -0.3 1.0 0.005
wrdata seg_dc_gates.dat v(vg1) v(vg2) v(vg3)
let vthv = v(vth)[0]
let va = vthv + 0.04
let vb = vthv + 0.39
foreach nm x1_half x2_half x3_half x1_lo x1_hi x2_lo x2_hi x3_lo x3_hi w1_lo w1_hi w2_lo w2_hi w3_lo w3_hi off2 off3 on1 on2 on3
  let $nm = -99
end
* where each drive passes 0.5 V, the windows' place in vtune
meas dc x1_half when v(vg1)=0.5 rise=1
meas dc x2_half when v(vg2)=0.5 rise=1
meas dc x3_half when v(vg3)=0.5 rise=1
meas dc x1_lo when v(vg1)=0.45 rise=1
meas dc x1_hi when v(vg1)=0.80 rise=1
meas dc x2_lo when v(vg2)=0.45 rise=1
meas dc x2_hi when v(vg2)=0.80 rise=1
meas dc x3_lo when v(vg3)=0.45 rise=1
meas dc x3_hi when v(vg3)=0.80 rise=1
meas dc w1_lo when v(vg1)=$&va rise=1
meas dc w1_hi when v(vg1)=$&vb rise=1
meas dc w2_lo when v(vg2)=$&va rise=1
meas dc w2_hi when v(vg2)=$&vb rise=1
meas dc w3_lo when v(vg3)=$&va rise=1
meas dc w3_hi when v(vg3)=$&vb rise=1
meas dc off2 find v(vg2) at=0.1
meas dc off3 find v(vg3) at=0.1
meas dc on1 find v(vg1) at=1.0
meas dc on2 find v(vg2) at=1.0
meas dc on3 find v(vg3) at=1.0
if x1_lo < -90
  echo "note: v(vg1) stays above 0.45 V over the whole .dc at this corner; x1_lo is not printed"
end
if x1_hi < -90
  echo "error: seg_dc measure x1_hi did not run"
  let nbad = nbad + 1
end
if x2_lo < -90
  echo "note: v(vg2) stays above 0.45 V over the whole .dc at this corner; x2_lo is not printed"
end
if x2_hi < -90
  echo "error: seg_dc measure x2_hi did not run"
  let nbad = nbad + 1
end
if x3_lo < -90
  echo "note: v(vg3) stays above 0.45 V over the whole .dc at this corner; x3_lo is not printed"
end
if x3_hi < -90
  echo "error: seg_dc measure x3_hi did not run"
  let nbad = nbad + 1
end
if w1_lo < -90
  echo "error: seg_dc measure w1_lo did not run"
  let nbad = nbad + 1
end
if w1_hi < -90
  echo "error: seg_dc measure w1_hi did not run"
  let nbad = nbad + 1
end
if w2_lo < -90
  echo "error: seg_dc measure w2_lo did not run"
  let nbad = nbad + 1
end
if w2_hi < -90
  echo "error: seg_dc measure w2_hi did not run"
  let nbad = nbad + 1
end
if w3_lo < -90
  echo "error: seg_dc measure w3_lo did not run"
  let nbad = nbad + 1
end
if w3_hi < -90
  echo "error: seg_dc measure w3_hi did not run"
  let nbad = nbad + 1
end
if off2 < -90
  echo "error: seg_dc measure off2 did not run"
  let nbad = nbad + 1
end
if off3 < -90
  echo "error: seg_dc measure off3 did not run"
  let nbad = nbad + 1
end
if on1 < -90
  echo "error: seg_dc measure on1 did not run"
  let nbad = nbad + 1
end
if on2 < -90
  echo "error: seg_dc measure on2 did not run"
  let nbad = nbad + 1
end
if on3 < -90
  echo "error: seg_dc measure on3 did not run"
  let nbad = nbad + 1
end
let d1 = deriv(v(vg1))
let d2 = deriv(v(vg2))
let d3 = deriv(v(vg3))

* ---- stage drives: net current out of each driver input xN
let i1 = @n.xdut.xm1k.nsg13_lv_nmos[ids] - abs(@n.xdut.xm1v.nsg13_lv_pmos[ids])
let i2 = @n.xdut.xm2nk.nsg13_lv_nmos[ids] + @n.xdut.xm2pk.nsg13_lv_nmos[ids] - abs(@n.xdut.xm2tk.nsg13_lv_pmos[ids]) - abs(@n.xdut.xm2pv.nsg13_lv_pmos[ids])
let i3 = @n.xdut.xm3nk.nsg13_lv_nmos[ids] - abs(@n.xdut.xm3tk.nsg13_lv_pmos[ids])
let i2in = abs(@n.xdut.xm2t.nsg13_lv_nmos[ids]) + abs(@n.xdut.xm2v.nsg13_lv_nmos[ids]) + abs(@n.xdut.xm2pt.nsg13_lv_pmos[ids]) + abs(@n.xdut.xm2pv.nsg13_lv_pmos[ids])
let di1 = deriv(i1)
let di2 = deriv(i2)
let di3 = deriv(i3)
foreach nm slope1_max slope2_max slope3_max slope1_min slope2_min slope3_min s1_i_lo s1_i_hi s2_i_lo s2_i_hi s3_i_lo s3_i_hi s1_di_min s2_di_min s3_di_min s1_di_max s2_di_max s3_di_max s2_in_i_min imax
  let $nm = -99
end
meas dc slope1_max max d1 from=$&w1_lo to=$&w1_hi
meas dc slope2_max max d2 from=$&w2_lo to=$&w2_hi
meas dc slope3_max max d3 from=$&w3_lo to=$&w3_hi
meas dc slope1_min min d1 from=$&w1_lo to=$&w1_hi
meas dc slope2_min min d2 from=$&w2_lo to=$&w2_hi
meas dc slope3_min min d3 from=$&w3_lo to=$&w3_hi
meas dc s1_i_lo find i1 at=$&w1_lo
meas dc s1_i_hi find i1 at=$&w1_hi
meas dc s2_i_lo find i2 at=$&w2_lo
meas dc s2_i_hi find i2 at=$&w2_hi
meas dc s3_i_lo find i3 at=$&w3_lo
meas dc s3_i_hi find i3 at=$&w3_hi
meas dc s1_di_min min di1 from=$&w1_lo to=$&w1_hi
meas dc s2_di_min min di2 from=$&w2_lo to=$&w2_hi
meas dc s3_di_min min di3 from=$&w3_lo to=$&w3_hi
meas dc s1_di_max max di1 from=$&w1_lo to=$&w1_hi
meas dc s2_di_max max di2 from=$&w2_lo to=$&w2_hi
meas dc s3_di_max max di3 from=$&w3_lo to=$&w3_hi
meas dc s2_in_i_min min i2in from=$&w2_lo to=$&w2_hi
let idd = -i(vdd)
meas dc imax max idd from=0.1 to=1.0

* (currents may be negative: a measure that did not run keeps -99, below any of them)
if slope1_max < -90
  echo "error: seg_dc measure slope1_max did not run"
  let nbad = nbad + 1
end
if slope2_max < -90
  echo "error: seg_dc measure slope2_max did not run"
  let nbad = nbad + 1
end
if slope3_max < -90
  echo "error: seg_dc measure slope3_max did not run"
  let nbad = nbad + 1
end
if slope1_min < -90
  echo "error: seg_dc measure slope1_min did not run"
  let nbad = nbad + 1
end
if slope2_min < -90
  echo "error: seg_dc measure slope2_min did not run"
  let nbad = nbad + 1
end
if slope3_min < -90
  echo "error: seg_dc measure slope3_min did not run"
  let nbad = nbad + 1
end
if s1_i_lo < -90
  echo "error: seg_dc measure s1_i_lo did not run"
  let nbad = nbad + 1
end
if s1_i_hi < -90
  echo "error: seg_dc measure s1_i_hi did not run"
  let nbad = nbad + 1
end
if s2_i_lo < -90
  echo "error: seg_dc measure s2_i_lo did not run"
  let nbad = nbad + 1
end
if s2_i_hi < -90
  echo "error: seg_dc measure s2_i_hi did not run"
  let nbad = nbad + 1
end
if s3_i_lo < -90
  echo "error: seg_dc measure s3_i_lo did not run"
  let nbad = nbad + 1
end
if s3_i_hi < -90
  echo "error: seg_dc measure s3_i_hi did not run"
  let nbad = nbad + 1
end
if s1_di_min < -90
  echo "error: seg_dc measure s1_di_min did not run"
  let nbad = nbad + 1
end
if s2_di_min < -90
  echo "error: seg_dc measure s2_di_min did not run"
  let nbad = nbad + 1
end
if s3_di_min < -90
  echo "error: seg_dc measure s3_di_min did not run"
  let nbad = nbad + 1
end
if s1_di_max < -90
  echo "error: seg_dc measure s1_di_max did not run"
  let nbad = nbad + 1
end
if s2_di_max < -90
  echo "error: seg_dc measure s2_di_max did not run"
  let nbad = nbad + 1
end
if s3_di_max < -90
  echo "error: seg_dc measure s3_di_max did not run"
  let nbad = nbad + 1
end
if s2_in_i_min < -90
  echo "error: seg_dc measure s2_in_i_min did not run"
  let nbad = nbad + 1
end
if imax < -90
  echo "error: seg_dc measure imax did not run"
  let nbad = nbad + 1
end
let s1_i_lo_ua = s1_i_lo * 1e6
let s1_i_hi_ua = s1_i_hi * 1e6
let s2_i_lo_ua = s2_i_lo * 1e6
let s2_i_hi_ua = s2_i_hi * 1e6
let s3_i_lo_ua = s3_i_lo * 1e6
let s3_i_hi_ua = s3_i_hi * 1e6
let s1_di_min_ua_per_v = s1_di_min * 1e6
let s2_di_min_ua_per_v = s2_di_min * 1e6
let s3_di_min_ua_per_v = s3_di_min * 1e6
let s1_di_ratio = s1_di_max * (w1_hi - w1_lo) / (s1_i_hi - s1_i_lo)
let s2_di_ratio = s2_di_max * (w2_hi - w2_lo) / (s2_i_hi - s2_i_lo)
let s3_di_ratio = s3_di_max * (w3_hi - w3_lo) / (s3_i_hi - s3_i_lo)
let s2_in_i_min_ua = s2_in_i_min * 1e6

* steps over 0.1 to 1.0 V: points 80 to 260 of the 5 mV sweep from -0.3 V
let g1 = v(vg1)
let g2 = v(vg2)
let g3 = v(vg3)
let r1 = g1[81,260] - g1[80,259]
let r2 = g2[81,260] - g2[80,259]
let r3 = g3[81,260] - g3[80,259]
let rmin = vecmin(r1)
if vecmin(r2) < rmin
  let rmin = vecmin(r2)
end
if vecmin(r3) < rmin
  let rmin = vecmin(r3)
end
let off_max_v = off2
if off3 > off_max_v
  let off_max_v = off3
end
let on_min_v = on1
if on2 < on_min_v
  let on_min_v = on2
end
if on3 < on_min_v
  let on_min_v = on3
end

* a step inside +-1 uV (the solver's voltage tolerance, vntol) is flat, not a fall
if abs(rmin) < 1e-6
  let rmin = 0
end
let rise_min_mv = rmin * 1000
let i_ma = imax * 1000
let vth_v = vthv
print vth_v off_max_v on_min_v x1_hi x2_hi x3_hi
if x1_lo > -90
  print x1_lo
end
if x1_half > -90
  print x1_half
end
if x2_half > -90
  print x2_half
end
if x3_half > -90
  print x3_half
end
if x2_lo > -90
  print x2_lo
end
if x3_lo > -90
  print x3_lo
end
print w1_lo w1_hi w2_lo w2_hi w3_lo w3_hi
print slope1_max slope2_max slope3_max rise_min_mv i_ma
print off2 off3 on1 on2 on3
print slope1_min slope2_min slope3_min
print s1_i_lo_ua s1_i_hi_ua s2_i_lo_ua s2_i_hi_ua s3_i_lo_ua s3_i_hi_ua
print s1_di_min_ua_per_v s2_di_min_ua_per_v s3_di_min_ua_per_v s1_di_ratio s2_di_ratio s3_di_ratio
print s2_in_i_min_ua

* ---- speed: the staircase in transient against the .dc above (dc1, 5 mV grid from
* -0.3 V: the level at 0.1 + 0.05 k V is point 80 + 10 k)
setplot const
let lag = 0
let drift = 0
let kk = 0
let nfail = 0
let gd1 = dc1.vg1
let gd2 = dc1.vg2
let gd3 = dc1.vg3
tran 10p 78n
set trplot = $curplot
while kk < 19
  setplot $trplot
  let te = 6e-9 + 4e-9 * const.kk - 10e-12
  let th = te - 2e-9
  let a1 = -99
  let a2 = -99
  let a3 = -99
  let h1 = -99
  let h2 = -99
  let h3 = -99
  meas tran a1 find v(vg1) at=$&te
  meas tran a2 find v(vg2) at=$&te
  meas tran a3 find v(vg3) at=$&te
  meas tran h1 find v(vg1) at=$&th
  meas tran h2 find v(vg2) at=$&th
  meas tran h3 find v(vg3) at=$&th
  set sa1 = "$&a1"
  set sa2 = "$&a2"
  set sa3 = "$&a3"
  set sh1 = "$&h1"
  set sh2 = "$&h2"
  set sh3 = "$&h3"
  setplot const
  if $sa1 < -90 | $sa2 < -90 | $sa3 < -90 | $sh1 < -90 | $sh2 < -90 | $sh3 < -90
    let nfail = nfail + 1
  end
  let ix = 80 + 10 * kk
  let lag = max(lag, abs($sa1 - gd1[ix]))
  let lag = max(lag, abs($sa2 - gd2[ix]))
  let lag = max(lag, abs($sa3 - gd3[ix]))
  let drift = max(drift, abs($sa1 - $sh1))
  let drift = max(drift, abs($sa2 - $sh2))
  let drift = max(drift, abs($sa3 - $sh3))
  let kk = kk + 1
end
if nfail > 0
  echo "error: $&nfail staircase levels of seg_dc's transient were not measured"
end
if nbad > 0
  echo "error: $&nbad of seg_dc's .dc measures did not run"
end
let seg_lag_mv = lag * 1000
let seg_drift_mv = drift * 1000
print seg_lag_mv seg_drift_mv
.endc
.end
