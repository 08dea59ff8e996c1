Kemflux kf_seg: switch gate on-levels at the top of the tuning range
Vdd  vdd 0 {vdd}
Iseg vdd iseg 100u
Rseg vdd iseg 50k
Vt   vtune 0 1.0
Xdut vtune vg1 vg2 vg3 iseg vdd 0 kf_seg
.control
op
let on_min_v = min(v(vg1), min(v(vg2), v(vg3)))
echo "on_min_v = $&on_min_v"
.endc
.end
