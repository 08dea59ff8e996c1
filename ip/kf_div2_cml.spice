* kf_div2_cml: CML divide-by-2 on vdd
.subckt kf_div2_cml ck ckb q qb nbl vdd vss
* master on ck, slave on ckb, fed back crossed
XLM qb q ck ckb mq mqb tm vdd vss kf_latch_cml
XLS mq mqb ckb ck q qb ts vdd vss kf_latch_cml

* tails 5x, 500 uA, saturated from the 0.15 V that the stack leaves at 1.08 V, cold
XMTM tm nbl vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=6.8p as=6.8p pd=43.4u ps=43.4u
XMTS ts nbl vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=6.8p as=6.8p pd=43.4u ps=43.4u

* estimated wire loads, 10 um at 0.1 fF/um
xcw_mq mq vss cparasitic c=1f
xcw_mqb mqb vss cparasitic c=1f
xcw_q q vss cparasitic c=1f
xcw_qb qb vss cparasitic c=1f
.ends kf_div2_cml
