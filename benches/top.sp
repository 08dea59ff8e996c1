Kemflux top: the whole IP in test mode at vtune 0.1, 0.55 and 1.0 V
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.include $ROOT/ip/kf_osc.spice
.include $ROOT/ip/kemflux.spice

Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.1
Vtst vtsts 0 {vtest}
Rtst vtsts vtest 0.1
Ibias vdd ibias 100u
Rbias vdd ibias 10meg
Ven ens 0 pwl(0 0 0.5n 0 0.55n {vdd})
Ren ens en 1k

* test_en is high from the operating point: the tester sets test mode before it reads, and the
* divider's bias lines (about 2 pF of mirror gates each, from 100 uA) take about 20 ns to come up
Vten tens 0 dc {vdd}
Rten tens test_en 1k
Vtune vts 0 pwl(0 0.1 29n 0.1 29.1n 0.55 50n 0.55 50.1n 1.0 71n 1.0)
Rtune vts vtune 2k

xi vdd 0 vtest vtune ibias en test_en lop lon div_out kemflux
XCmp lop 0 cap_cmim w=5.16u l=5.16u
XCmn lon 0 cap_cmim w=5.16u l=5.16u
XCdo div_out 0 cparasitic c=5f

* the tank's off-state level with a 50 mV kick: starting p/n at 1.2 V, a vdd-tapped tank's
* level, jolted the core's gate line through the tail's Cgd and slowed its settling by 8 ns
.ic v(xi.p)=0.05 v(xi.n)=0

* trap: gear at this step read f 0.5% and the swing 1.2% low (doc/ci_time.md)
.options method=trap
.tran 1p 71n 0 1p
.save v(lop) v(lon) v(div_out) i(vdd) i(vtst)
.control

* every sg13_lv device of the IP from ngspice's expanded netlist, as in the sweep
listing e > lvstress.lst
shell python3 $ROOT/meas/lvstress.py lvstress.lst --under xi --lv lv_max_v:0.5e-9:71e-9 --lv-channel lv_channel_max_v:0.5e-9:71e-9
source lvstress_run.ctl
let vlo = v(lop) - v(lon)
let isup = -i(vdd)
let itst = -i(vtst)
wrdata top.dat vlo v(div_out) isup itst
source lvstress_max.ctl
.endc
.end
