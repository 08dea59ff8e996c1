* divider: kf_div alone, 0.3 V peak differential sine at fin through B2's source impedance
* Kemflux architecture, section Benches, divider. Figures:
*   ratio      fin times the mean div_out period over three periods after the divider
*              settled. A divider stuck or dividing by 256 gives no fourth edge in the
*              run: the measure fails and so does the run. A ratio of 64 prints 64, and
*              one input cycle slipped in any of the three periods moves it by 0.33.
*              r_12, r_23, r_34 are the single periods, printed for diagnosis.
*   power_mw   test-mode power of kf_div from vdd and vtest (budget 40 mW).
*   vce_max_v  largest collector-emitter voltage of every HBT of kf_div over the run
*              (3 HBT /2 of 6 devices a latch, and 4 emitter followers).
* signoff sets vdd, vtest, fin, temperature and the models.
* Self-heating: on (selft = 1, the cell's default); test mode carries current in every
* HBT from the start, so the thermal nodes never sit at zero current; the run converges
* with it on at ss_cold and ff_cold (-40 C).
.include $ROOT/ip/kf_div2_hbt.spice
.include $ROOT/ip/kf_div2_cml.spice
.include $ROOT/ip/kf_div.spice

* supplies
VDD vdd 0 {vdd}
VTEST vtest 0 {vtest}
* idiv: 100 uA from vdd with a PMOS-like 50 kohm output resistance (test mode)
IDIV vdd idiv 100u
RIDIV vdd idiv 50k
* B2's output: common mode vdd - 0.2 V, 0.15 V per side open-circuit (0.3 V peak
* differential), B2's 190 ohm rppd load as the source resistance (200 ohm) and 10 fF
* of output capacitance per side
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

* 5 ns to settle (coupling time constants 0.2 and 0.75 ns, HBT thermal about 5 ns),
* then four rising edges of div_out: the first within one output period, the fourth
* three periods later, and 0.2 periods of margin; 2 ps steps resolve the 26 GHz input
.param tsettle=5n
.param vmid={vdd/2}
.param tstop={tsettle + 4.2*128/fin}
.tran 2p {tstop} 0 2p
.save v(div_out) v(vtest) i(VDD) i(VTEST) v(xdut.ck2) v(xdut.ck2b) v(xdut.ck3) v(xdut.ck3b) v(xdut.q1) v(xdut.q1b) v(xdut.q2) v(xdut.q2b) v(xdut.q3) v(xdut.q3b) v(xdut.xd1.mq) v(xdut.xd1.mqb) v(xdut.xd1.tm) v(xdut.xd1.ts) v(xdut.xd1.xlm.e1) v(xdut.xd1.xlm.e2) v(xdut.xd1.xls.e1) v(xdut.xd1.xls.e2) v(xdut.xd2.mq) v(xdut.xd2.mqb) v(xdut.xd2.tm) v(xdut.xd2.ts) v(xdut.xd2.xlm.e1) v(xdut.xd2.xlm.e2) v(xdut.xd2.xls.e1) v(xdut.xd2.xls.e2) v(xdut.xd3.mq) v(xdut.xd3.mqb) v(xdut.xd3.tm) v(xdut.xd3.ts) v(xdut.xd3.xlm.e1) v(xdut.xd3.xlm.e2) v(xdut.xd3.xls.e1) v(xdut.xd3.xls.e2)

.meas tran t_1 when v(div_out)=vmid td=tsettle rise=1
.meas tran t_2 when v(div_out)=vmid td=tsettle rise=2
.meas tran t_3 when v(div_out)=vmid td=tsettle rise=3
.meas tran t_4 when v(div_out)=vmid td=tsettle rise=4
.meas tran r_12 param='fin*(t_2-t_1)'
.meas tran r_23 param='fin*(t_3-t_2)'
.meas tran r_34 param='fin*(t_4-t_3)'
.meas tran ratio param='fin*(t_4-t_1)/3'
* test-mode power of kf_div (both supplies, idiv included), averaged after settling
.meas tran power_mw avg par('-1000*(vdd*i(VDD) + vtest*i(VTEST))') from=tsettle to=tstop
* div_out levels after settling (rail to rail expected)
.meas tran div_hi_v max v(div_out) from=tsettle to=tstop
.meas tran div_lo_v min v(div_out) from=tsettle to=tstop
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
.meas tran vce_xd3_xlm_q1 max par('v(xdut.xd3.mqb)-v(xdut.xd3.xlm.e1)')
.meas tran vce_xd3_xlm_q2 max par('v(xdut.xd3.mq)-v(xdut.xd3.xlm.e1)')
.meas tran vce_xd3_xlm_q3 max par('v(xdut.xd3.mqb)-v(xdut.xd3.xlm.e2)')
.meas tran vce_xd3_xlm_q4 max par('v(xdut.xd3.mq)-v(xdut.xd3.xlm.e2)')
.meas tran vce_xd3_xlm_q5 max par('v(xdut.xd3.xlm.e1)-v(xdut.xd3.tm)')
.meas tran vce_xd3_xlm_q6 max par('v(xdut.xd3.xlm.e2)-v(xdut.xd3.tm)')
.meas tran vce_xd3_xls_q1 max par('v(xdut.q3b)-v(xdut.xd3.xls.e1)')
.meas tran vce_xd3_xls_q2 max par('v(xdut.q3)-v(xdut.xd3.xls.e1)')
.meas tran vce_xd3_xls_q3 max par('v(xdut.q3b)-v(xdut.xd3.xls.e2)')
.meas tran vce_xd3_xls_q4 max par('v(xdut.q3)-v(xdut.xd3.xls.e2)')
.meas tran vce_xd3_xls_q5 max par('v(xdut.xd3.xls.e1)-v(xdut.xd3.ts)')
.meas tran vce_xd3_xls_q6 max par('v(xdut.xd3.xls.e2)-v(xdut.xd3.ts)')
.meas tran vce_qf1 max par('v(vtest)-v(xdut.ck2)')
.meas tran vce_qf2 max par('v(vtest)-v(xdut.ck2b)')
.meas tran vce_qf3 max par('v(vtest)-v(xdut.ck3)')
.meas tran vce_qf4 max par('v(vtest)-v(xdut.ck3b)')
.meas tran vce_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(vce_xd1_xlm_q1,vce_xd1_xlm_q2),vce_xd1_xlm_q3),vce_xd1_xlm_q4),vce_xd1_xlm_q5),vce_xd1_xlm_q6),vce_xd1_xls_q1),vce_xd1_xls_q2),vce_xd1_xls_q3),vce_xd1_xls_q4),vce_xd1_xls_q5),vce_xd1_xls_q6),vce_xd2_xlm_q1),vce_xd2_xlm_q2),vce_xd2_xlm_q3),vce_xd2_xlm_q4),vce_xd2_xlm_q5),vce_xd2_xlm_q6),vce_xd2_xls_q1),vce_xd2_xls_q2),vce_xd2_xls_q3),vce_xd2_xls_q4),vce_xd2_xls_q5),vce_xd2_xls_q6),vce_xd3_xlm_q1),vce_xd3_xlm_q2),vce_xd3_xlm_q3),vce_xd3_xlm_q4),vce_xd3_xlm_q5),vce_xd3_xlm_q6),vce_xd3_xls_q1),vce_xd3_xls_q2),vce_xd3_xls_q3),vce_xd3_xls_q4),vce_xd3_xls_q5),vce_xd3_xls_q6),vce_qf1),vce_qf2),vce_qf3),vce_qf4)'
.end
