Kemflux kf_core: tail current by ratio, enable on, switches off
Vdd  vdd 0 {vdd}
Ii   icore 0 200u
Ven  en 0 {vdd}
* ct held where the tank puts it, p and n at the same level from their own sources, so
* that Vct carries the tail's current alone
Vct  ct 0 0.7
Vp   p 0 0.7
Vn   n 0 0.7
Xdut p n ct 0 0 0 0 0 0 0 0 0 icore en vdd 0 kf_core
.control
op
let tail_ratio = i(vct) / 200u
echo "tail_ratio = $&tail_ratio"
.endc
.end
