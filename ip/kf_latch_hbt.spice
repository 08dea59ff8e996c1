* kf_latch_hbt: npn13G2 series-gated CML latch on the test supply vtest.
* Kemflux architecture, section Cells. Ports: d db ck ckb q qb itail vtest vss.
* ck high: the data pair tracks d; ckb high: the cross-coupled pair holds.
* itail is the clock pair's common emitter: the parent sinks the tail current
* (1.2 mA, an sg13_hv mirror) from it. Output swing 1.2 mA x 250 ohm = 0.3 V
* single-ended, levels vtest and vtest - 0.3 V.
* Collector-emitter voltages: the data and hold pairs see at most one Vbe plus
* the swing (about 1.2 V); the clock pair sees the data emitter node (vtest - 1.0 V)
* less its own emitter (clock base - Vbe), under 1.3 V when the clock bases sit
* near 0.54 vtest, as the parent biases them.
* selft: 1 in test mode; 0 is exact only where no HBT carries current.
.subckt kf_latch_hbt d db ck ckb q qb itail vtest vss selft=1
* loads: 250 ohm for 0.3 V at 1.2 mA; 2u wide keeps 13 GHz (R x 25 fF = 6 ps)
XRL1 vtest q vss rppd w=2u l=2u b=0
XRL2 vtest qb vss rppd w=2u l=2u b=0
* data pair: Nx=1 at 1.2 mA is near peak ft (ikf 2.25 mA), least capacitance
XQ1 qb d e1 vss npn13G2 Nx=1 selft={selft}
XQ2 q db e1 vss npn13G2 Nx=1 selft={selft}
* hold pair: same size as the data pair, loop gain gm x R = 5.8 at 1.2 mA
XQ3 qb q e2 vss npn13G2 Nx=1 selft={selft}
XQ4 q qb e2 vss npn13G2 Nx=1 selft={selft}
* clock pair: carries the whole tail, Nx=1 for 26 GHz switching
XQ5 e1 ck itail vss npn13G2 Nx=1 selft={selft}
XQ6 e2 ckb itail vss npn13G2 Nx=1 selft={selft}
.ends kf_latch_hbt
