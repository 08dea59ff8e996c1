* kf_div2_hbt: HBT divide-by-2 on vtest
.subckt kf_div2_hbt ck ckb q qb nbh vtest vss selft=1
* master on ck, slave on ckb, fed back crossed
XLM qb q ck ckb mq mqb tm vtest vss kf_latch_hbt selft={selft}
XLS mq mqb ckb ck q qb ts vtest vss kf_latch_hbt selft={selft}

* tails 12x, 1.2 mA. sg13_hv: with idiv = 0 the emitters float up to 1.3 to 1.9 V.
* Vdsat ~0.2 V fits the 0.45 V left under the clock pair at vtest 2.375 V, cold.
XMTM tm nbh vss vss sg13_hv_nmos w=144u l=0.45u ng=16 ad=34.6p as=34.6p pd=162u ps=162u
XMTS ts nbh vss vss sg13_hv_nmos w=144u l=0.45u ng=16 ad=34.6p as=34.6p pd=162u ps=162u

* estimated wire loads, 10 um at 0.1 fF/um
xcw_mq mq vss cparasitic c=1f
xcw_mqb mqb vss cparasitic c=1f
xcw_q q vss cparasitic c=1f
xcw_qb qb vss cparasitic c=1f
.ends kf_div2_hbt
