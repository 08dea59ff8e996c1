Kemflux divider: kf_div alone, 0.3 V peak differential sine at fin through B2's source impedance
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice

* supplies
VDD vdd 0 {vdd}
VTEST vtest 0 {vtest}

* idiv: 100 uA from vdd with a PMOS-like 50 kohm output resistance (test mode)
IDIV vdd idiv 100u
RIDIV vdd idiv 50k

* B2's output: 0.3 V peak differential through its 200 ohm and 10 fF
VINP sp 0 SIN({vdd-0.2} 0.15 {fin})
VINN sn 0 SIN({vdd-0.2} -0.15 {fin})
RSP sp inp 200
RSN sn inn 200
CSP inp 0 10f
CSN inn 0 10f

* the divider
XDUT inp inn div_out idiv vtest vdd 0 kf_div

* div_out load: a CMOS gate and its wire, 10 fF
CLOAD div_out 0 10f

* start every /2 from a known state (master and slave outputs)
.ic v(xdut.xd1.mq)={vtest} v(xdut.xd1.mqb)={vtest-0.3} v(xdut.q1)={vtest} v(xdut.q1b)={vtest-0.3}
.ic v(xdut.xd2.mq)={vtest} v(xdut.xd2.mqb)={vtest-0.3} v(xdut.q2)={vtest} v(xdut.q2b)={vtest-0.3}
.ic v(xdut.xd3.mq)={vtest} v(xdut.xd3.mqb)={vtest-0.3} v(xdut.q3)={vtest} v(xdut.q3b)={vtest-0.3}
.ic v(xdut.xd4.mq)={vdd} v(xdut.xd4.mqb)={vdd-0.5} v(xdut.c5)={vdd} v(xdut.c5b)={vdd-0.5}
.ic v(xdut.xd5.mq)={vdd} v(xdut.xd5.mqb)={vdd-0.5} v(xdut.c6)={vdd} v(xdut.c6b)={vdd-0.5}
.ic v(xdut.xd6.mq)={vdd} v(xdut.xd6.mqb)={vdd-0.5} v(xdut.c7)={vdd} v(xdut.c7b)={vdd-0.5}
.ic v(xdut.xd7.mq)={vdd} v(xdut.xd7.mqb)={vdd-0.5} v(xdut.c8)={vdd} v(xdut.c8b)={vdd-0.5}

* 5 ns to settle (the HBTs' thermal time), then four div_out edges
.param tsettle=5n
.param vmid={vdd/2}
.param tstop={tsettle + 4.2*128/fin}
.tran 2p {tstop} 0 2p
.save v(div_out) i(VDD) i(VTEST) @n.xdut.xd1.xmtm.nsg13_hv_nmos[ids] @n.xdut.xd1.xmts.nsg13_hv_nmos[ids] @n.xdut.xd2.xmtm.nsg13_hv_nmos[ids] @n.xdut.xd2.xmts.nsg13_hv_nmos[ids] @n.xdut.xd3.xmtm.nsg13_hv_nmos[ids] @n.xdut.xd3.xmts.nsg13_hv_nmos[ids]
.csparam fin={fin} tsettle={tsettle} tstop={tstop} vmid={vmid} vdd_v={vdd} vtest_v={vtest}

.control
listing e > lvstress.lst
shell python3 $ROOT/meas/lvstress.py lvstress.lst --under xdut --hbt vce_max_v
source lvstress_run.ctl
source lvstress_max.ctl

* four rising edges of div_out after settling; each must be found
let nok = 0
foreach k 1 2 3 4
  let t_$k = -1
  meas tran t_$k when v(div_out)=$&vmid td=$&tsettle rise=$k
  if t_$k < tsettle
    let nok = nok + 1
  end
end
let r_12 = fin * (t_2 - t_1)
let r_23 = fin * (t_3 - t_2)
let r_34 = fin * (t_4 - t_3)
let ratio = fin * (t_4 - t_1) / 3

* test-mode power of kf_div (both supplies, idiv included) and div_out levels
let psup = -1000 * (vdd_v * i(VDD) + vtest_v * i(VTEST))
let power_mw = -1
let div_hi_v = -1
let div_lo_v = 1e3
meas tran power_mw avg psup from=$&tsettle to=$&tstop
meas tran div_hi_v max v(div_out) from=$&tsettle to=$&tstop
meas tran div_lo_v min v(div_out) from=$&tsettle to=$&tstop

* HBT latch tails: each of the six, averaged after settling
let itail_hbt_ma = 1e3
let it = -1
meas tran it avg @n.xdut.xd1.xmtm.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2
let it = -1
meas tran it avg @n.xdut.xd1.xmts.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2
let it = -1
meas tran it avg @n.xdut.xd2.xmtm.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2
let it = -1
meas tran it avg @n.xdut.xd2.xmts.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2
let it = -1
meas tran it avg @n.xdut.xd3.xmtm.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2
let it = -1
meas tran it avg @n.xdut.xd3.xmts.nsg13_hv_nmos[ids] from=$&tsettle to=$&tstop
if it < 0
  let nok = nok + 1
end
let itail_hbt_ma = (itail_hbt_ma + it * 1e3 - abs(itail_hbt_ma - it * 1e3)) / 2

if nok > 0
  echo "Error: divider: $&nok measures did not run"
else
  echo "r_12 = $&r_12"
  echo "r_23 = $&r_23"
  echo "r_34 = $&r_34"
  echo "ratio = $&ratio"
  echo "power_mw = $&power_mw"
  echo "div_hi_v = $&div_hi_v"
  echo "div_lo_v = $&div_lo_v"
  echo "itail_hbt_ma = $&itail_hbt_ma"
end
.endc
.end
