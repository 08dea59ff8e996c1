* kf_seg: tuning segmenter, one tuning voltage to three staggered gate drives
.subckt kf_seg vtune vg1 vg2 vg3 iseg vdd vss
* Each stage is a degenerated pseudo-differential pair (vtune against a ladder tap) summed
* into a shunt-feedback driver, vgN = Vgs(MaN) + S_N * Rf. MaN has the switch's L, so the
* drive tracks the switch threshold at every corner. Design notes: doc/segmenter.md.
* bias
* Vgs ~0.48 V at ss, -40 C, which leaves kf_bias's PMOS its headroom
XMbi iseg iseg vss vss sg13_lv_nmos w=20u l=1u ng=10 ad=6p as=6p pd=32u ps=32u

* ladder current: current-mode bandgap
* The ladder carries 5 x (Vbe/R1 + dVbe/R0), so every tap is a resistor ratio times a
* bandgap voltage and keeps its place across the resistor corner. R1 and R0 set about
* 100 uA at tt and the taps' +210 ppm/K.
XMra ra rg vdd vdd sg13_lv_pmos w=72u l=1u ng=4 ad=21.6p as=21.6p pd=115.2u ps=115.2u
XMrb rb rg vdd vdd sg13_lv_pmos w=72u l=1u ng=4 ad=21.6p as=21.6p pd=115.2u ps=115.2u

* two and four devices, so that the 10 % area spread of each npn13G2 averages down
XQ1a ra ra vss vss npn13G2 Nx=1 selft=0
XQ1b ra ra vss vss npn13G2 Nx=1 selft=0
XQ2a rq rq vss vss npn13G2 Nx=10 selft=0
XQ2b rq rq vss vss npn13G2 Nx=10 selft=0
XQ2c rq rq vss vss npn13G2 Nx=10 selft=0
XQ2d rq rq vss vss npn13G2 Nx=10 selft=0
XR0 rb rq vss rppd w=0.5u l=18.94u b=0
XR1a1 ra r1a vss rppd w=0.5u l=53.86u b=0
XR1a2 r1a vss vss rppd w=0.5u l=53.86u b=0
XR1b1 rb r1b vss rppd w=0.5u l=53.86u b=0
XR1b2 r1b vss vss rppd w=0.5u l=53.86u b=0

* error amplifier
* NMOS inputs at Vbe (0.65 to 0.80 V). The loads run at the mirror's current density, so od
* sits at rg and the amplifier adds no offset of its own.
XMot ot iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoa rg ra ot vss sg13_lv_nmos w=16u l=4u ng=4 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XMob od rb ot vss sg13_lv_nmos w=16u l=4u ng=4 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XMol od od vdd vdd sg13_lv_pmos w=18u l=2u ng=2 ad=5.4p as=5.4p pd=28.8u ps=28.8u
XMok rg od vdd vdd sg13_lv_pmos w=18u l=2u ng=2 ad=5.4p as=5.4p pd=28.8u ps=28.8u

* compensation, 2.4 pF with a 5.2 kohm zero, which buys the drawn loop about 25 degrees of
* phase margin at the cold corners
XRz rg rz vss rppd w=0.5u l=10u b=0
XCc rz vdd cap_cmim w=40u l=40u

* start-up
* The loop also rests wherever the npn13G2s carry no current: each branch is then R1 alone,
* ra equals rb at any current, and the amplifier's offset decides. XQs copies Q1a's current
* density and XMsp/XMsq mirror it 1:3 onto sx against XMsn's sink. Until XQs carries a
* third of that sink, sx stays low and XMsk pulls rg down; by then Q2's branch takes far
* more than Q1's, so the loop regenerates by itself up to its operating point.
XQs sc ra vss vss npn13G2 Nx=1 selft=0
XMsp sc sc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsq sx sc vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u

* about 1 to 3 uA, which the copy of XQs's 2.9 to 4.4 uA at the operating point passes
* three times over, so sx then sits near vdd
XMsn sx vdd vss vss sg13_lv_nmos w=0.4u l=40u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
* 3.5 to 16 uA with rg 0.45 V under vdd and sx at vss (ss_cold to tt), which started the
* loop in every sample and corner of seg_ref and powerup_band
XMsk vss sx rg vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ladder copy, 1:5
* Its gate is filtered (52 kohm, 10 pF to vdd) and the ladder top holds 12 to 15 pF, so
* the taps carry about 90 nV/rtHz at 1 MHz and 6.5 nV/rtHz at 10 MHz.
XMrl lt rgl vdd vdd sg13_lv_pmos w=360u l=1u ng=20 ad=108p as=108p pd=576u ps=576u
XRg1 rg rgm vss rppd w=0.5u l=50u b=0
XRg2 rgm rgl vss rppd w=0.5u l=50u b=0
XMcg vdd rgl vdd vdd sg13_lv_pmos w=128u l=6u ng=8 ad=38.4p as=38.4p pd=204.8u ps=204.8u
* XMcl in 16 um fingers, drawn as two rows of ten, each on its own substrate tie, so no part
* of its active is more than 20 um from a tie (LU.b)
XMcl vss lt vss vss sg13_lv_nmos w=320u l=5u ng=20 ad=96p as=96p pd=512u ps=512u

* drivers' bias line, 600 fF: the gate steps couple in through MbN's Cgd by under 1 mV
XMbo2 pd iseg vss vss sg13_lv_nmos w=12u l=1u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XMbd pd pd vdd vdd sg13_lv_pmos w=12u l=0.25u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XCpd pd vdd cap_cmim w=20u l=20u

* ladder, one string at 2 um
* t3 - t2 ~0.15 V: s3 overlaps s2 by a third, which the hand-over needs at ss_cold
XRL3 lt t2 vss rppd w=2u l=11.5u b=0

* t2 - t2p ~0.21 V, s2's foot below its main pair
XRL2b t2 t2p vss rppd w=2u l=14u b=0

* t2p - t1 ~0.18 V, 10 mV less than first placed: the drawn core's gain dipped at the
* s1-to-s2 hand-over at ff_cold
XRL2a t2p t1 vss rppd w=2u l=13.6u b=0

* t1 ~0.24 V puts s1's 0.45 V crossing at vtune 0.05 V
XRL1 t1 vss vss rppd w=2u l=18.8u b=0

* stage s1, PMOS pair on t1
* Rs 9.4 kohm: with Rf 14 kohm, vg1 rises ~0.85 V per V of vtune
XR1t vdd s1t vss rppd w=1u l=36u b=0
XR1v vdd s1v vss rppd w=1u l=36u b=0

* gm ~4/Rs; small gates keep vtune's load near 0.1 pF in all
XM1t d1t t1 s1t vdd sg13_lv_pmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XM1v x1 vtune s1v vdd sg13_lv_pmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u

* tap-side mirror, L 0.6u for matching
XM1d d1t d1t vss vss sg13_lv_nmos w=8u l=0.6u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM1k x1 d1t vss vss sg13_lv_nmos w=8u l=0.6u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u

* stage s2, NMOS pair on t2
XR2t s2t vss vss rppd w=1u l=50u b=0
XR2v s2v vss vss rppd w=1u l=50u b=0
XM2t d2t t2 s2t vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM2v d2v vtune s2v vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u

* ~5 uA keep-alive, so that a mirror diode never collapses when its input cuts off
XK2t d2t iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK2v d2v iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tap-side mirror, L 0.6u for matching
XM2td d2t d2t vdd vdd sg13_lv_pmos w=12u l=0.6u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XM2tk x2 d2t vdd vdd sg13_lv_pmos w=12u l=0.6u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u

* vtune-side mirrors short: longer ones slowed the gates past the sweep's settle check
XM2vd d2v d2v vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2vc n2 d2v vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2nd n2 n2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
XM2nk x2 n2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u

* s2's foot, PMOS pair on t2p at 0.7x the main gm: pulls vg2 towards its off-level at low vtune
XR2pt vdd s2pt vss rppd w=1u l=72u b=0
XR2pv vdd s2pv vss rppd w=1u l=72u b=0
XM2pt d2pt t2p s2pt vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2pv x2 vtune s2pv vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2pd d2pt d2pt vss vss sg13_lv_nmos w=4u l=0.6u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
XM2pk x2 d2pt vss vss sg13_lv_nmos w=4u l=0.6u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u

* stage s3, NMOS pair on the ladder top
* Rs 7.8 kohm with 1:2 mirrors and Rf 10.3 kohm: the steepest window; the 1:2 keeps the
* input currents low enough for headroom
XR3t s3t vss vss rppd w=1u l=30u b=0
XR3v s3v vss vss rppd w=1u l=30u b=0
XM3t d3t lt s3t vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM3v d3v vtune s3v vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XK3t d3t iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK3v d3v iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tap-side mirror 1:2, L 0.6u for matching
XM3td d3t d3t vdd vdd sg13_lv_pmos w=16u l=0.6u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3tk x3 d3t vdd vdd sg13_lv_pmos w=32u l=0.6u ng=16 ad=9.6p as=9.6p pd=51.2u ps=51.2u

* wide diode, Vsg <= 0.45 V at 80 uA: XM3v keeps its Vds at vtune 1.0 V, 1.08 V, hot
XM3vd d3v d3v vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3vc n3 d3v vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3nd n3 n3 vss vss sg13_lv_nmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM3nk x3 n3 vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u

* gate drivers
* MaN at the switch's L, gm ~1 mS. MbN ~80 uA (s3 120 uA for its larger Rf current),
* Vsd,sat ~0.12 V, so vgN still reaches ~0.95 V at 1.08 V. Rf sets the window's slope
* (s2's 15.5 kohm for its on-level at ss_hot). Cf about the capacitance on xN, for damping.
XMa1 vg1 x1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XMb1 vg1 pd vdd vdd sg13_lv_pmos w=16u l=0.25u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XRf1 vg1 x1 vss rppd w=1u l=55u b=0
XCf1 vg1 x1 cap_cmim w=3u l=3u
XMa2 vg2 x2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XMb2 vg2 pd vdd vdd sg13_lv_pmos w=16u l=0.25u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XRf2 vg2 x2 vss rppd w=1u l=60u b=0
XCf2 vg2 x2 cap_cmim w=3u l=3u
XMa3 vg3 x3 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XMb3 vg3 pd vdd vdd sg13_lv_pmos w=24u l=0.25u ng=12 ad=7.2p as=7.2p pd=38.4u ps=38.4u
XRf3 vg3 x3 vss rppd w=1u l=40u b=0
XCf3 vg3 x3 cap_cmim w=2.8u l=2.8u

* x3 clamp: conducts only while the driver sits clamped below its range, so s3 leaves
* its off-level quickly
XMc3 x3 x3 vg3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends kf_seg
