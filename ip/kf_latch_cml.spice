* kf_latch_cml: sg13_lv NMOS CML latch on vdd.
* Kemflux architecture, section Cells. Ports: d db ck ckb q qb itail vdd vss.
* ck high: the data pair tracks d; ckb high: the cross-coupled pair holds.
* itail is the clock pair's common source: the parent sinks the tail current
* (400 uA, an sg13_lv mirror) from it. Swing 400 uA x 1 kohm = 0.4 V single-ended.
* At vdd 1.08 V the three-high stack leaves the clock pair near triode: it works
* as a current-steering switch, which is all a divider at 6.5 GHz and below needs.
.subckt kf_latch_cml d db ck ckb q qb itail vdd vss
* loads: 1 kohm rppd for 0.4 V at 400 uA; 1 kohm x 20 fF = 20 ps, fine at 3.3 GHz
XRL1 vdd q vss rppd w=1u l=4u b=0
XRL2 vdd qb vss rppd w=1u l=4u b=0
* data pair: 8u/0.13u, low Vgs (about 0.45 V) leaves Vds for the clock switch at 1.08 V
XM1 qb d e1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
XM2 q db e1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
* hold pair: same as the data pair, loop gain gm x R about 4
XM3 qb q e2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
XM4 q qb e2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.4u ps=9.4u
* clock pair: 12u wide, low on-resistance as a switch with little Vds left at 1.08 V
XM5 e1 ck itail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=14u ps=14u
XM6 e2 ckb itail vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=14u ps=14u
.ends kf_latch_cml
