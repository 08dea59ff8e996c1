* kf_div2_cml: divide-by-2 from two kf_latch_cml (master and slave), on vdd.
* Kemflux architecture, section Cells. Ports: ck ckb q qb nbl vdd vss.
* nbl is the gate line of the sg13_lv tail mirror (its diode in kf_div is the idiv
* pin's own, 8u/0.5u at 100 uA); each tail is 5 times the diode: 500 uA.
.subckt kf_div2_cml ck ckb q qb nbl vdd vss
* master tracks on ck, slave on ckb; slave outputs fed back crossed: a toggle
XLM qb q ck ckb mq mqb tm vdd vss kf_latch_cml
XLS mq mqb ckb ck q qb ts vdd vss kf_latch_cml
* tails: 5 x the diode (40u/0.5u, 4u fingers), 500 uA at 12.5 uA/um: moderate
* inversion, saturated from about 0.15 V, the least the stack leaves at 1.08 V, cold
XMTM tm nbl vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=6.8p as=6.8p pd=43.4u ps=43.4u
XMTS ts nbl vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=6.8p as=6.8p pd=43.4u ps=43.4u
* wire loads (estimates, drawn from the kit's parasitic capacitor): 10 um lines at 0.1 fF/um between latches
xcw_mq mq vss cparasitic c=1f
xcw_mqb mqb vss cparasitic c=1f
xcw_q q vss cparasitic c=1f
xcw_qb qb vss cparasitic c=1f
.ends kf_div2_cml
