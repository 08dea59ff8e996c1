* kf_latch_hbt: npn13G2 series-gated CML latch on vtest
.subckt kf_latch_hbt d db ck ckb q qb itail vtest vss selft=1
* The clock pair's Vce is the data emitter node less its own emitter, under 1.3 V only while
* the parent biases the clock bases near 0.54 vtest. selft = 0 is exact only with no current.
* 250 ohm, 0.3 V at 1.2 mA; R x 25 fF = 6 ps at 13 GHz
XRL1 vtest q vss rppd w=2u l=2u b=0
XRL2 vtest qb vss rppd w=2u l=2u b=0

* data pair, Nx=1 near peak fT at 1.2 mA
XQ1 qb d e1 vss npn13G2 Nx=1 selft={selft}
XQ2 q db e1 vss npn13G2 Nx=1 selft={selft}

* hold pair, loop gain 5.8
XQ3 qb q e2 vss npn13G2 Nx=1 selft={selft}
XQ4 q qb e2 vss npn13G2 Nx=1 selft={selft}

* clock pair
XQ5 e1 ck itail vss npn13G2 Nx=1 selft={selft}
XQ6 e2 ckb itail vss npn13G2 Nx=1 selft={selft}
.ends kf_latch_hbt
