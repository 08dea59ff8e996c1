* kf_latch_cml: sg13_lv NMOS CML latch on vdd.
* Kemflux architecture, section Cells. Ports: d db ck ckb q qb itail vdd vss.
* ck high: the data pair tracks d; ckb high: the cross-coupled pair holds.
* itail is the clock pair's common source: the parent sinks the tail current
* (500 uA, an sg13_lv mirror) from it. Swing 500 uA x 1 kohm = 0.5 V single-ended,
* levels vdd and vdd - 0.5 V. The latch runs at 3.25 GHz and below (the first CML /2
* follows three HBT /2).
* Headroom at 1.08 V, -40 C, slow: the on data device at the full 500 uA (31 uA/um)
* needs about 0.77 V gate-source with body effect, so its source sits near 0.3 V;
* the clock pair then works as a triode current switch (about 40 mV on-drop) and
* leaves 0.2 V or more for the tail. The off clock device is cut off because the
* swing (0.5 V) exceeds the data overdrive plus the switch drop (about 0.3 V).
* Gain: gm/Id about 11/V at 16 uA/um, so gm x R = 11 x 0.25 V = 2.7 at balance.
.subckt kf_latch_cml d db ck ckb q qb itail vdd vss
* loads: 1 kohm rppd (1u x 3.6u) for 0.5 V at 500 uA; with about 110 fF on a slave
* output (next stage's clock and data gates) 110 ps, under half a 1.6 GHz period
XRL1 vdd q vss rppd w=1u l=3.6u b=0
XRL2 vdd qb vss rppd w=1u l=3.6u b=0
* data pair: 16u/0.13u, 16 uA/um at balance: gm/Id about 11/V for gain at 0.5 V swing,
* and a low gate-source voltage (headroom at 1.08 V, cold)
XM1 qb d e1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM2 q db e1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
* hold pair: same as the data pair, loop gain gm x R about 2.7 at 500 uA
XM3 qb q e2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM4 q qb e2 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
* clock pair: 16u wide, about 80 ohm on-resistance as a triode switch at 1.08 V
XM5 e1 ck itail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XM6 e2 ckb itail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
.ends kf_latch_cml
