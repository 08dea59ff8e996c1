Kemflux core: return ratio of the capped tail boost through the reference
* T = 1 - Y_pin / g_diode, with g_diode taken at vg2 = 0, where nothing returns; the pin
* voltage is the reference's Vsg, since the pin draws current out of a PMOS diode
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Iin icore 0 dc 200u
Rin icore 0 10meg
Ven en 0 {vdd}
Vct ct 0 0.7
Vg1 vg1 0 0
Vg2 vgs2 0 0
Rg2 vgs2 vg2 1.5k
Vg3 vg3 0 0

xcore ct ct ct 0 0 0 0 0 0 vg1 vg2 vg3 icore en vdd 0 kf_core

.csparam vtop = {vdd}
.control

* diode curve, nothing returned
dc Iin 80u 400u 0.5u
let vsg = vtop - v(icore)
wrdata boost_ref.dat vsg

* the pin's slope at 200 uA (kf_bias's icore), vg2 from 0 to vdd
set appendwrite
setplot const
let k = 0
let vstep = 0.05
while const.k * const.vstep <= vtop + 1e-6
  let vg = const.k * const.vstep
  alter vg2 dc = $&vg
  dc Iin 199u 201u 0.5u
  let vgate = v(vg2)
  let vsg = const.vtop - v(icore)
  wrdata boost_pin.dat vsg vgate
  let const.k = const.k + 1
end
.endc
.end
