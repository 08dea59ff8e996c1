* kf_latch_cml: sg13_lv CML latch on vdd
.subckt kf_latch_cml d db ck ckb q qb itail vdd vss
* At 1.08 V, -40 C, slow, the on data device needs ~0.77 V, so the clock pair works as a
* triode switch (~40 mV) and leaves 0.2 V for the tail. The 0.5 V swing still cuts the off
* clock device, since it exceeds the data overdrive plus the switch drop.
* 1 kohm, 0.5 V at 500 uA; 110 ps with a slave's 110 fF, under half a 1.6 GHz period
XRL1 top q vss rppd w=1u l=3.6u b=0
XRL2 top qb vss rppd w=1u l=3.6u b=0

* 60 ohm shared by both loads: the high level sits 30 mV under the rail, under the 30 to
* 35 mV that a clock edge adds to it
XRS vdd top vss rppd w=5u l=0.9u b=0

* data pair at 16 uA/um: gm/Id ~11/V, gain 2.7, and a low Vgs for headroom when cold
XM1 qb d e1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM2 q db e1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u

* hold pair
XM3 qb q e2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM4 q qb e2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u

* clock pair, ~80 ohm as a triode switch at 1.08 V
XM5 e1 ck itail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM6 e2 ckb itail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
.ends kf_latch_cml
