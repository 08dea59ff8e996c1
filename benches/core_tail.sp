Kemflux kf_core: tail current by ratio, enable on, switches off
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
