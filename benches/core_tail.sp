Kemflux kf_core: tail current by ratio, enable on, switches off
* icore gets 200 uA (as from kf_bias) from a bench source (50 kohm in parallel); p and n sit at vdd through
* zero-volt ammeters, the secondaries at 0 V and every switch gate at 0 V, so the boost on
* vg2 is off. tail_ratio is the pair's supply current over the current into icore.
Vdd  vdd 0 {vdd}
Ii   vdd icore 200u
Ri   vdd icore 50k
Ven  en 0 {vdd}
Vp   vdd p 0
Vn   vdd n 0
Xdut p n 0 0 0 0 0 0 0 0 0 icore en vdd 0 kf_core
.control
op
let iref = 200u + (v(vdd) - v(icore)) / 50k
let tail_ratio = (i(vp) + i(vn)) / iref
echo "tail_ratio = $&tail_ratio"
.endc
.end
