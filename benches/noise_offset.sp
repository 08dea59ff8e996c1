Kemflux segmenter noise against offset: the gate drives' .noise from 100 kHz to 100 MHz
* For the datasheet's phase-noise plot (no row, outside CI); the noise bench's circuit
.param vtlow=0.5
.csparam vtlow={vtlow}
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kf_osc.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 dc {vdd}
Ren ens en 1k
Rten 0 test_en 1k
* the core's own enable
Vcen cens 0 dc {vdd}
Rcen cens cen 1k
Vtune vts 0 dc 0.1
Rtune vts vtune 2k noisy=0

* ---- the oscillator and the divider as in ip/kemflux.spice, but with 0 V probes from the
* segmenter's outputs vs1..vs3 to the switch gates vg1..vg3 and the core on its own enable
xosc  p n lop lon divp divn vtune vs1 vs2 vs3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd 0 kf_osc
Vp1 vg1 vs1 dc 0
Vp2 vg2 vs2 dc 0
Vp3 vg3 vs3 dc 0
xdiv  divp divn div_out idiv vtest vdd 0 kf_div
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f
Iac p n dc 0 ac 1
.ic v(p)=0.05 v(n)=0


.control
* one file a point and a density, "f S" (V^2/Hz): noise_offset_<k>_<name>.dat, k = 0, 1, 2
* for vtune 0.1 V, 1.0 V and vtlow
let vpts = vector(3)
let vpts[0] = 0.1
let vpts[1] = 1.0
let vpts[2] = vtlow
foreach kp 0 1 2
  let vv = vpts[$kp]
  alter vtune dc = $&vv
  noise v(vg1) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_s11.dat s
  noise v(vg2) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_s22.dat s
  noise v(vg3) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_s33.dat s
  noise v(vg1,vg2) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_sd12.dat s
  noise v(vg1,vg3) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_sd13.dat s
  noise v(vg2,vg3) Iac dec 10 1e5 1e8
  setplot previous
  let s = onoise_spectrum^2
  wrdata noise_offset_{$kp}_sd23.dat s
  setplot const
  echo "pt{$kp}_vt_v = $&vv"
end
.endc
.end
