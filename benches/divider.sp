* divider: kf_div alone, 0.3 V peak differential sine at fin through B2's source impedance
* Kemflux architecture, section Benches, divider. Figures: ratio (fin over the div_out
* frequency, three output periods after the divider settled) and vce_max_v (largest
* collector-emitter voltage of every HBT of kf_div over the run).
* signoff sets vdd, vtest, fin, temperature and the models.
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice

* supplies
VDD vdd 0 {vdd}
VTEST vtest 0 {vtest}
* idiv: 100 uA from vdd with a PMOS-like 50 kohm output resistance (test mode)
IDIV vdd idiv 100u
RIDIV vdd idiv 50k
* B2's output: common mode vdd - 0.2 V, 0.15 V per side (0.3 V peak differential),
* 100 ohm rppd-load source resistance and 10 fF output capacitance per side
VINP sp 0 SIN({vdd-0.2} 0.15 {fin})
VINN sn 0 SIN({vdd-0.2} -0.15 {fin})
RSP sp inp 100
RSN sn inn 100
CSP inp 0 10f
CSN inn 0 10f
* the divider
XDUT inp inn div_out idiv vtest vdd 0 kf_div
* div_out load: a CMOS gate and its wire, 10 fF
CLOAD div_out 0 10f

* start every /2 from a known state (master and slave outputs)
.ic v(xdut.xd1.mq)={vtest} v(xdut.xd1.mqb)={vtest-0.3} v(xdut.q1)={vtest} v(xdut.q1b)={vtest-0.3}
.ic v(xdut.xd2.mq)={vtest} v(xdut.xd2.mqb)={vtest-0.3} v(xdut.q2)={vtest} v(xdut.q2b)={vtest-0.3}
.ic v(xdut.xd3.mq)={vdd} v(xdut.xd3.mqb)={vdd-0.4} v(xdut.c4)={vdd} v(xdut.c4b)={vdd-0.4}
.ic v(xdut.xd4.mq)={vdd} v(xdut.xd4.mqb)={vdd-0.4} v(xdut.c5)={vdd} v(xdut.c5b)={vdd-0.4}
.ic v(xdut.xd5.mq)={vdd} v(xdut.xd5.mqb)={vdd-0.4} v(xdut.c6)={vdd} v(xdut.c6b)={vdd-0.4}
.ic v(xdut.xd6.mq)={vdd} v(xdut.xd6.mqb)={vdd-0.4} v(xdut.c7)={vdd} v(xdut.c7b)={vdd-0.4}
.ic v(xdut.xd7.mq)={vdd} v(xdut.xd7.mqb)={vdd-0.4} v(xdut.c8)={vdd} v(xdut.c8b)={vdd-0.4}

* 2 ns to settle (coupling time constants 0.2 and 0.5 ns), then 3 output periods
* timed between rising edges 1 and 4, plus margin; 2 ps steps resolve the 26 GHz input
.param tsettle=2n
.param vmid={vdd/2}
.param tstop={tsettle + 4.4*128/fin}
.tran 2p {tstop} 0 2p
.save v(div_out) v(vtest) v(xdut.ck2) v(xdut.ck2b) v(xdut.q1) v(xdut.q1b) v(xdut.q2) v(xdut.q2b) v(xdut.xd1.mq) v(xdut.xd1.mqb) v(xdut.xd1.tm) v(xdut.xd1.ts) v(xdut.xd1.xlm.e1) v(xdut.xd1.xlm.e2) v(xdut.xd1.xls.e1) v(xdut.xd1.xls.e2) v(xdut.xd2.mq) v(xdut.xd2.mqb) v(xdut.xd2.tm) v(xdut.xd2.ts) v(xdut.xd2.xlm.e1) v(xdut.xd2.xlm.e2) v(xdut.xd2.xls.e1) v(xdut.xd2.xls.e2)

.meas tran t_a when v(div_out)=vmid td=tsettle rise=1
.meas tran t_b when v(div_out)=vmid td=tsettle rise=4
.meas tran ratio param='fin*(t_b-t_a)/3'
.meas tran vce_xd1_xlm_q1 max par('v(xdut.xd1.mqb)-v(xdut.xd1.xlm.e1)')
.meas tran vce_xd1_xlm_q2 max par('v(xdut.xd1.mq)-v(xdut.xd1.xlm.e1)')
.meas tran vce_xd1_xlm_q3 max par('v(xdut.xd1.mqb)-v(xdut.xd1.xlm.e2)')
.meas tran vce_xd1_xlm_q4 max par('v(xdut.xd1.mq)-v(xdut.xd1.xlm.e2)')
.meas tran vce_xd1_xlm_q5 max par('v(xdut.xd1.xlm.e1)-v(xdut.xd1.tm)')
.meas tran vce_xd1_xlm_q6 max par('v(xdut.xd1.xlm.e2)-v(xdut.xd1.tm)')
.meas tran vce_xd1_xls_q1 max par('v(xdut.q1b)-v(xdut.xd1.xls.e1)')
.meas tran vce_xd1_xls_q2 max par('v(xdut.q1)-v(xdut.xd1.xls.e1)')
.meas tran vce_xd1_xls_q3 max par('v(xdut.q1b)-v(xdut.xd1.xls.e2)')
.meas tran vce_xd1_xls_q4 max par('v(xdut.q1)-v(xdut.xd1.xls.e2)')
.meas tran vce_xd1_xls_q5 max par('v(xdut.xd1.xls.e1)-v(xdut.xd1.ts)')
.meas tran vce_xd1_xls_q6 max par('v(xdut.xd1.xls.e2)-v(xdut.xd1.ts)')
.meas tran vce_xd2_xlm_q1 max par('v(xdut.xd2.mqb)-v(xdut.xd2.xlm.e1)')
.meas tran vce_xd2_xlm_q2 max par('v(xdut.xd2.mq)-v(xdut.xd2.xlm.e1)')
.meas tran vce_xd2_xlm_q3 max par('v(xdut.xd2.mqb)-v(xdut.xd2.xlm.e2)')
.meas tran vce_xd2_xlm_q4 max par('v(xdut.xd2.mq)-v(xdut.xd2.xlm.e2)')
.meas tran vce_xd2_xlm_q5 max par('v(xdut.xd2.xlm.e1)-v(xdut.xd2.tm)')
.meas tran vce_xd2_xlm_q6 max par('v(xdut.xd2.xlm.e2)-v(xdut.xd2.tm)')
.meas tran vce_xd2_xls_q1 max par('v(xdut.q2b)-v(xdut.xd2.xls.e1)')
.meas tran vce_xd2_xls_q2 max par('v(xdut.q2)-v(xdut.xd2.xls.e1)')
.meas tran vce_xd2_xls_q3 max par('v(xdut.q2b)-v(xdut.xd2.xls.e2)')
.meas tran vce_xd2_xls_q4 max par('v(xdut.q2)-v(xdut.xd2.xls.e2)')
.meas tran vce_xd2_xls_q5 max par('v(xdut.xd2.xls.e1)-v(xdut.xd2.ts)')
.meas tran vce_xd2_xls_q6 max par('v(xdut.xd2.xls.e2)-v(xdut.xd2.ts)')
.meas tran vce_qf1 max par('v(vtest)-v(xdut.ck2)')
.meas tran vce_qf2 max par('v(vtest)-v(xdut.ck2b)')
.meas tran vce_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(vce_xd1_xlm_q1,vce_xd1_xlm_q2),vce_xd1_xlm_q3),vce_xd1_xlm_q4),vce_xd1_xlm_q5),vce_xd1_xlm_q6),vce_xd1_xls_q1),vce_xd1_xls_q2),vce_xd1_xls_q3),vce_xd1_xls_q4),vce_xd1_xls_q5),vce_xd1_xls_q6),vce_xd2_xlm_q1),vce_xd2_xlm_q2),vce_xd2_xlm_q3),vce_xd2_xlm_q4),vce_xd2_xlm_q5),vce_xd2_xlm_q6),vce_xd2_xls_q1),vce_xd2_xls_q2),vce_xd2_xls_q3),vce_xd2_xls_q4),vce_xd2_xls_q5),vce_xd2_xls_q6),vce_qf1),vce_qf2)'
.end
