Kemflux kf_bias: output currents against the supply, each output on its own block's load
* ibias as in the whole-IP benches
Vdd  vdd 0 {vdd}
Ib   vdd ibias 100u
Rb   vdd ibias 10meg
Ven  en 0 {vdd}
Vten test_en 0 {vdd}
xbias ibias en test_en icore ibuf iseg idiv vdd 0 kf_bias

* icore into the core itself (its PMOS reference and boost, switch gates on the segmenter's
* drives), the tail into ct held at its working level
Vmc icore lc 0
Vct ct 0 0.65
xcore ct ct ct 0 0 0 0 0 0 vg1 vg2 vg3 lc en vdd 0 kf_core

* iseg into the segmenter, ibuf into the buffer (enabled, tank inputs at rest)
Vms iseg ls 0
Vt   vtune 0 0.55
xseg vtune vg1 vg2 vg3 ls vdd 0 kf_seg
Vmb ibuf lb 0
xbuf vdd vdd lop lon divp divn lb en vdd 0 kf_buf

* idiv into the divider's reference diode
Vmd idiv ld 0
XMld ld ld 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9.4u ps=17.4u

.control
op
let ic0 = i(vmc)
let is0 = i(vms)
let ib0 = i(vmb)
let id0 = i(vmd)
let icore_ua = -ic0 * 1e6
let iseg_ua = is0 * 1e6
let ibuf_ua = ib0 * 1e6
let idiv_ua = id0 * 1e6
let v_icore = v(icore)
let v_iseg = v(iseg)
let v_ibuf = v(ibuf)

* largest local slope over 10 mV steps, against each current at this corner's own vdd
dc vdd 1.08 1.32 0.01
let n = length(i(vmc)) - 1
let icore_vdd_pct_per_v = vecmax(abs(i(vmc)[1,n] - i(vmc)[0,n-1])) / 0.01 / abs(op1.ic0) * 100
let iseg_vdd_pct_per_v = vecmax(abs(i(vms)[1,n] - i(vms)[0,n-1])) / 0.01 / op1.is0 * 100
let ibuf_vdd_pct_per_v = vecmax(abs(i(vmb)[1,n] - i(vmb)[0,n-1])) / 0.01 / op1.ib0 * 100
let idiv_vdd_pct_per_v = vecmax(abs(i(vmd)[1,n] - i(vmd)[0,n-1])) / 0.01 / op1.id0 * 100
let icore_low_v = v(icore)[0]
echo "icore_ua = $&op1.icore_ua"
echo "iseg_ua = $&op1.iseg_ua"
echo "ibuf_ua = $&op1.ibuf_ua"
echo "idiv_ua = $&op1.idiv_ua"
echo "icore_pin_v = $&op1.v_icore"
echo "icore_pin_low_v = $&icore_low_v"
echo "iseg_pin_v = $&op1.v_iseg"
echo "ibuf_pin_v = $&op1.v_ibuf"
echo "icore_vdd_pct_per_v = $&icore_vdd_pct_per_v"
echo "iseg_vdd_pct_per_v = $&iseg_vdd_pct_per_v"
echo "ibuf_vdd_pct_per_v = $&ibuf_vdd_pct_per_v"
echo "idiv_vdd_pct_per_v = $&idiv_vdd_pct_per_v"
.endc
.end
