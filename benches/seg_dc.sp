seg_dc: kf_seg transfer, vtune 0 to 1.0 V, loaded by three tuning-switch replicas
* kf_seg is fed by a 100 uA iseg source from vdd (a PMOS-like 50 kohm in parallel) and
* loads three sg13_lv_nmos switches of kf_core's size (70u / 0.13u, 28 fingers), source and
* drain at 0 V. vtune comes from a loop filter's 10 kohm. Vth is taken as the gate voltage of
* a one-finger replica (2.5u / 0.13u) at 1 uA/um, at this bench's own corner.
* Prints: off_max_v (largest of vg2, vg3 at vtune 0.1 V), on_min_v (least of vg1..vg3 at
* vtune 1.0 V), wN_lo / wN_hi (vtune where vgN crosses Vth - 0.05 V and Vth + 0.35 V),
* slopeN_max (largest dvgN/dvtune inside window N), rise_min_mv (least step of any vgN over
* the 5 mV steps of the sweep, 0.1 to 1.0 V), i_ma (largest kf_seg supply current), vth_v.
.include $ROOT/ip/kf_seg.spice

Vdd vdd 0 {vdd}
* the bias block's supply, apart so that i_ma is kf_seg's own current
Vdb vdb 0 {vdd}
Iseg vdb iseg 100u
Rseg vdb iseg 50k

Vt vts 0 0.5
Rt vts vtune 10k

Xdut vtune vg1 vg2 vg3 iseg vdd 0 kf_seg

* tuning switches, as in kf_core: source and drain at 0 V
XMs1 0 vg1 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs2 0 vg2 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u
XMs3 0 vg3 0 0 sg13_lv_nmos w=70u l=0.13u ng=28 ad=20.3p as=20.3p pd=140u ps=140u

* threshold probe: one switch finger at 1 uA/um
XMth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.7u ps=5.7u
Ith vdd vth 2.5u

.control
save v(vg1) v(vg2) v(vg3) v(vth) v(vtune) i(vdd)
dc vt 0 1.0 0.005
let vthv = v(vth)[0]
let va = vthv - 0.05
let vb = vthv + 0.35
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
let d1 = deriv(v(vg1))
let d2 = deriv(v(vg2))
let d3 = deriv(v(vg3))
meas dc slope1_max max d1 from=$&w1_lo to=$&w1_hi
meas dc slope2_max max d2 from=$&w2_lo to=$&w2_hi
meas dc slope3_max max d3 from=$&w3_lo to=$&w3_hi
let idd = -i(vdd)
meas dc imax max idd
* steps over 0.1 to 1.0 V: points 20 to 200 of the 5 mV sweep
let g1 = v(vg1)
let g2 = v(vg2)
let g3 = v(vg3)
let r1 = g1[21,200] - g1[20,199]
let r2 = g2[21,200] - g2[20,199]
let r3 = g3[21,200] - g3[20,199]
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
print vth_v off_max_v on_min_v w1_lo w1_hi w2_lo w2_hi w3_lo w3_hi
print slope1_max slope2_max slope3_max rise_min_mv i_ma
print off2 off3 on1 on2 on3
.endc
.end
