Kemflux core: return ratio of the capped tail boost through the reference
* T = 1 - Y_pin / g_diode, with g_diode taken at vg2 = 0, where nothing returns
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Iin vdd icore dc 200u
Rin vdd icore 10meg
Ven en 0 {vdd}
Vg1 vg1 0 0
Vg2 vgs2 0 0
Rg2 vgs2 vg2 1.5k
Vg3 vg3 0 0

xcore vdd vdd 0 0 0 0 0 0 vg1 vg2 vg3 icore en vdd 0 kf_core

.csparam vtop = {vdd}
.control

* diode curve, nothing returned
dc Iin 80u 400u 0.5u
wrdata boost_ref.dat v(icore)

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
  wrdata boost_pin.dat v(icore) vgate
  let const.k = const.k + 1
end
.endc
.end
