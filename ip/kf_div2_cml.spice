* kf_div2_cml: divide-by-2 from two kf_latch_cml (master and slave), on vdd.
* Kemflux architecture, section Cells. Ports: ck ckb q qb nbl vdd vss.
* nbl is the gate line of the sg13_lv tail mirror (its diode in kf_div is the idiv
* pin's own, 100 uA); each tail is 4 times the diode: 400 uA.
.subckt kf_div2_cml ck ckb q qb nbl vdd vss
* master tracks on ck, slave on ckb; slave outputs fed back crossed: a toggle
XLM qb q ck ckb mq mqb tm vdd vss kf_latch_cml
XLS mq mqb ckb ck q qb ts vdd vss kf_latch_cml
* tails: 4 x the diode's 4u/0.5u, 400 uA; L = 0.5u for output resistance
XMTM tm nbl vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.7u ps=18.7u
XMTS ts nbl vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.7u ps=18.7u
* wire loads (estimates, not kit devices): 10 um lines at 0.1 fF/um between latches
Ccw_mq mq vss 1f
Ccw_mqb mqb vss 1f
Ccw_q q vss 1f
Ccw_qb qb vss 1f
.ends kf_div2_cml
