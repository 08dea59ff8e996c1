Kemflux kf_div: does it divide by 128 at input amplitude {vpk} and frequency {fin}
* One point of the divider's input sensitivity, for the datasheet (no row, outside CI)
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice
.param vpk=0.3 fin=24e9

VDD vdd 0 {vdd}
VTEST vtest 0 {vtest}
IDIV vdd idiv 100u
RIDIV vdd idiv 50k

* B2's output
VINP sp 0 SIN({vdd-0.2} {vpk/2} {fin})
VINN sn 0 SIN({vdd-0.2} {-vpk/2} {fin})
RSP sp inp 200
RSN sn inn 200
CSP inp 0 10f
CSN inn 0 10f

XDUT inp inn div_out idiv vtest vdd 0 kf_div
CLOAD div_out 0 10f

.ic v(xdut.xd1.mq)={vtest} v(xdut.xd1.mqb)={vtest-0.3} v(xdut.q1)={vtest} v(xdut.q1b)={vtest-0.3}
.ic v(xdut.xd2.mq)={vtest} v(xdut.xd2.mqb)={vtest-0.3} v(xdut.q2)={vtest} v(xdut.q2b)={vtest-0.3}
.ic v(xdut.xd3.mq)={vtest} v(xdut.xd3.mqb)={vtest-0.3} v(xdut.q3)={vtest} v(xdut.q3b)={vtest-0.3}
.ic v(xdut.xd4.mq)={vdd} v(xdut.xd4.mqb)={vdd-0.5} v(xdut.c5)={vdd} v(xdut.c5b)={vdd-0.5}
.ic v(xdut.xd5.mq)={vdd} v(xdut.xd5.mqb)={vdd-0.5} v(xdut.c6)={vdd} v(xdut.c6b)={vdd-0.5}
.ic v(xdut.xd6.mq)={vdd} v(xdut.xd6.mqb)={vdd-0.5} v(xdut.c7)={vdd} v(xdut.c7b)={vdd-0.5}
.ic v(xdut.xd7.mq)={vdd} v(xdut.xd7.mqb)={vdd-0.5} v(xdut.c8)={vdd} v(xdut.c8b)={vdd-0.5}

.param tsettle=5n
.param vmid={vdd/2}
.param tstop={tsettle + 4.2*128/fin}
.tran 2p {tstop} 0 2p
.save v(div_out)
.csparam fin={fin} tsettle={tsettle} vmid={vmid}

.control
run
let edges = 0
foreach k 1 2 3 4
  let t_$k = -1
  meas tran t_$k when v(div_out)=$&vmid td=$&tsettle rise=$k
  if t_$k >= tsettle
    let edges = edges + 1
  end
end
echo "edges = $&edges"
if edges = 4
  let r_12 = fin * (t_2 - t_1)
  let r_23 = fin * (t_3 - t_2)
  let r_34 = fin * (t_4 - t_3)
  let ratio = fin * (t_4 - t_1) / 3
  echo "r_12 = $&r_12"
  echo "r_23 = $&r_23"
  echo "r_34 = $&r_34"
  echo "ratio = $&ratio"
end
.endc
.end
