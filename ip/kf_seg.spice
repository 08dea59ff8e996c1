* kf_seg: tuning segmenter. One tuning voltage, three staggered switch gate drives.
*
* Ports: vtune vg1 vg2 vg3 iseg vdd vss
*   vtune  0.1 to 1.0 V from the PLL loop filter; it reaches gates only
*   vgN    gate of tuning switch N in kf_core (a capacitive load, ~100 fF); s1 turns on first
*   iseg   100 uA sourced into this pin by kf_bias while vdd is up; sunk here by a diode
*
* (Kemflux architecture, sections Blocks/kf_seg and Tank and tuning; design review DR-2,
* DR-6, DR-7.)
*
* How it works. A copy of iseg runs through one rppd ladder, so the taps t1 < t2 < t3 are
* I * R: they move with the resistor corner, not with vdd. Each stage is a tail-less,
* source-degenerated pseudo-differential pair: one device gated by vtune, its twin by the
* tap, each with its own rppd source resistor Rs. Their current difference is rectified
* (a diode takes only the positive part) and mirrored into vgN, so the stage's current is
* zero below its tap and grows at about N / Rs above it. Having no tail, the pair works
* at any common-mode level the device itself can pass, which a tailed pair cannot at
* 1.08 V and -40 C for a tap near 0.3 to 0.6 V.
*   s1  PMOS pair on t1 (low tap)
*   s2  PMOS pair and NMOS pair, both on t2 (middle tap), each rectified, summed at vg2:
*       the PMOS pair carries the lower half of the window, the NMOS pair the upper half
*       and the run on to the on-level
*   s3  NMOS pair on t3 (high tap)
* s1's output also takes a 1:1 copy of s2's NMOS half (XM1o2): s1's PMOS pair alone runs
* out of headroom at 1.08 V before vg1 reaches 0.9 V once its window is 0.44 V wide, so
* the NMOS half, which starts past s1's window, carries vg1 on to its on-level.
* Each vgN is loaded by rppd Rl in series with a diode-connected replica of the switch
* (sg13_lv_nmos, four 2.5 um fingers, L = 0.13 um), with a bleed rppd Rb to vss. With no
* stage current the bleed holds vgN at 0 V (off); once the replica conducts, vgN =
* Vgs(replica) + I * Rl, so the window is referenced to the switch's own threshold: about
* 4 uA puts vgN at Vth - 0.05 V and 26 uA at Vth + 0.35 V, at every corner.
*
* Windows (seg_dc, vtune where vgN crosses Vth - 0.05 V and Vth + 0.35 V), at tt:
*   w1 0.030..0.485, w2 0.420..0.690, w3 0.631..0.880 (taps t1 0.028, t2 0.392,
*   t2n 0.513, t3 0.597 V; ladder ~120 uA). They follow the whole-IP study's ideal drive,
*   vgN = 0.15 + 0.95 / (1 + exp(-(vtune - cN) / sN)), c = 0.347/0.61/0.80 V,
*   s = 0.24/0.155/0.139 V, which puts the same crossings at 0.05..0.49, 0.42..0.70 and
*   0.63..0.88 V; s1 starts 0.02 V earlier than that, so that its entry dip (rising loss
*   before falling inductance) lies below vtune = 0.1 V at tt (fine bench). Overlaps about
*   a quarter of the later window (0.065 and 0.059 V).
*
* Knobs (where each window sits, and how to move it):
*   - window start of stage N ~ its tap (s1: t1, s2: t2 + 0.03 V, s3: t3 + 0.03 V). Move it with
*     the ladder segment(s) below the tap: XRL1 sets t1 and moves every tap; XRL2 moves
*     t2, t2n and t3; XRL3 t2n and t3; XRL4 t3 alone. ~120 uA * R; rppd at w = 2 um is
*     ~130 ohm per um of length, ~15 mV per um. To move s2 alone, change XRL2 and take the
*     same length off XRL4.
*   - window width (vtune span from Vth - 0.05 to Vth + 0.35) ~ 22 uA * Rs / N_out: set by
*     the source resistors (Rs, both of a pair, equal) and the output mirror ratio N_out
*     (2). rppd at w = 1 um: ~258 ohm per um of length. s1: XR1pt/XR1pv (110u, 28 kohm);
*     s3: XR3nt/XR3nv (61u, 16 kohm).
*   - s2's width and blend: the PMOS half (XR2pt/XR2pv, 100u, 26 kohm) sets the lower part
*     of the window, the NMOS half (XR2nt/XR2nv, 122u, 31 kohm) how steeply vg2 goes on
*     once the PMOS half runs out of headroom, and XRL3 (t2n - t2) where it takes over.
*     At ss_cold the PMOS half saturates near 12 uA, so w2 widens there (0.44..0.79).
*   - gate span inside the window (Vth - 0.05 to Vth + 0.35 V): Rl (XRg*) and Rb (XRb*).
*   - the seg_dc bench prints the windows, levels and stage currents at each corner.
*
* Speed (measured, not yet fixed): the gate nodes are slow. vgN/vtune has a -3 dB
* bandwidth of only 25 to 45 MHz inside the windows at tt (an .ac of the draft before
* these knob changes: Rl + replica ~20 kohm on the switch gate, and the 2 um-long mirrors
* at ~10 uA), and below a window the bleed (142 kohm) alone holds the node. In the sweep
* bench's staircase (seg_dc's transient) the gates end a 4 ns level up to 0.5 V from
* their .dc values and still move up to 0.16 V in its last 2 ns (seg_lag_mv,
* seg_drift_mv), so a whole-IP staircase sees a lagging, unsettled drive.
*
.subckt kf_seg vtune vg1 vg2 vg3 iseg vdd vss
*
* ---- ladder bias: iseg copied once, sourced into the rppd string
* 100 uA diode, 10 x 2u/1u: Vgs ~0.48 V at ss/-40 C, leaves kf_bias's PMOS its headroom
XMbi iseg iseg vss vss sg13_lv_nmos w=20u l=1u ng=10 ad=6p as=6p pd=32u ps=32u
* 1:1 copy into the PMOS diode
XMbo pb iseg vss vss sg13_lv_nmos w=20u l=1u ng=10 ad=6p as=6p pd=32u ps=32u
* PMOS diode, 10 x 2u/0.5u: Vsg ~0.66 V at 100 uA, ss/-40 C
XMbp pb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=6p as=6p pd=32u ps=32u
* 100 uA into the ladder top (~0.55 V): 0.5 V of Vsd at 1.08 V, saturated
XMbl lt pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=6p as=6p pd=32u ps=32u
*
* ---- the ladder: one rppd string, all segments w = 2 um (matching), ~0.12 mA at tt
* rppd at w = 2 um: ~130 ohm per um of length plus ~35 ohm of ends
* XRL4: t3 - t2n = 84 mV (s3's window start, less t2n)
XRL4 lt t2n vss rppd w=2u l=5.1u b=0
* XRL3: t2n - t2 = 121 mV (where s2's NMOS half takes over from its PMOS half)
XRL3 t2n t2 vss rppd w=2u l=7.5u b=0
* XRL2: t2 - t1 = 364 mV (s2's window start 0.42 V, less t1)
XRL2 t2 t1 vss rppd w=2u l=23.15u b=0
* XRL1: t1 = 0.028 V: s1's window starts at 0.03 V, so s1's entry dip lies below 0.1 V
* at tt (at ss_cold, where the window starts at 0.067 V, it does not: see failures)
XRL1 t1 vss vss rppd w=2u l=1.5u b=0
* (the ladder top is t3: XMbl feeds it directly)
*
* ==== stage s1: PMOS pseudo-differential pair on t1
* Rs: 28 kohm each (110u): ~20 uA per side at the tap; 1/Rs sets the 0.45 V window width
XR1pt vdd s1t vss rppd w=1u l=110u b=0
XR1pv vdd s1v vss rppd w=1u l=110u b=0
* input pair, 8 x 2u/1u: low Vsg (headroom at 1.08 V), 16 um2 each for ~2 mV sigma
XM1pt z1 t1 s1t vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM1pv d1v vtune s1v vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
* vtune side's current into a diode, copied to sink it from z1: 4 x 2u/2u, 16 um2 for
* matching, Vgs ~0.45 V so both input drains sit at the same level
XM1dv d1v d1v vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM1cv z1 d1v vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
* rectifier: this diode takes (I_tap - I_vtune) when positive; below the tap z1 falls to 0
XM1dz z1 z1 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
* turn-around to a PMOS mirror, 1:1
XM1no p1 z1 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
* PMOS diode 4 x 2u/0.5u; output 1:2 into vg1 (8 x 2u/0.5u): ~40 uA peak, enough to pull
* vg1 within 0.1 V of vdd against the load's 29 uA at 1.0 V
XM1po p1 p1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM1o vg1 p1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
*
* ==== stage s2: PMOS pair and NMOS pair on t2, rectified separately, summed at vg2
* -- PMOS half (as s1); Rs 26 kohm (100u): the lower part of w2
XR2pt vdd s2t vss rppd w=1u l=100u b=0
XR2pv vdd s2v vss rppd w=1u l=100u b=0
XM2pt z2 t2 s2t vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2pv d2v vtune s2v vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2dv d2v d2v vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2cv z2 d2v vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2dz z2 z2 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2no p2 z2 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2po p2 p2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2o vg2 p2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
* -- NMOS half (as s3); Rs 31 kohm (122u): the upper part of w2, and the run to on-level
XR2nt s2nt vss vss rppd w=1u l=122u b=0
XR2nv s2nv vss vss rppd w=1u l=122u b=0
XM2nt d2t t2n s2nt vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2nv y2 vtune s2nv vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2dt d2t d2t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2ct y2 d2t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2dz2 y2 y2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2o2 vg2 y2 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=9.6p as=9.6p pd=50.4u ps=50.4u
* top-up of vg1 from the NMOS half (1:1): past s1's window it carries vg1 to its on-level
XM1o2 vg1 y2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
*
* ==== stage s3: NMOS pseudo-differential pair on t3 (= the ladder top)
* Rs: 16 kohm each (61u): the 0.25 V window; its offset puts w3's start ~0.03 V above t3
XR3nt s3nt vss vss rppd w=1u l=61u b=0
XR3nv s3nv vss vss rppd w=1u l=61u b=0
* input pair, 4 x 2u/1u, 8 um2 each
XM3nt d3t lt s3nt vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM3nv y3 vtune s3nv vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
* tap side's current into a PMOS diode, copied into y3: 8 x 2u/1u, wide for low Vsg, so
* y3 sits high (~0.55 V at 1.08 V) and the vtune device keeps its Vds
XM3dt d3t d3t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM3ct y3 d3t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
* rectifier diode: takes (I_vtune - I_tap) when positive; output 1:2 into vg3
XM3dz y3 y3 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM3o vg3 y3 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=9.6p as=9.6p pd=50.4u ps=50.4u
*
* ==== gate loads, one per output, referenced to a replica of the switch
* Rl 15.5 kohm (1u x 60u): 0.4 V of gate span for ~22 uA of stage current
* replica: four fingers of the switch's (2.5u / 0.13u): its Vgs at ~4 uA is Vth - 0.05 V
* Rb 142 kohm (0.5u x 280u): holds vg at 0 V with no stage current (off-level)
XRg1 vg1 r1 vss rppd w=1u l=60u b=0
XMr1 r1 r1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=3p as=3p pd=16.4u ps=16.4u
XRb1 vg1 vss vss rppd w=0.5u l=280u b=0
XRg2 vg2 r2 vss rppd w=1u l=60u b=0
XMr2 r2 r2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=3p as=3p pd=16.4u ps=16.4u
XRb2 vg2 vss vss rppd w=0.5u l=280u b=0
XRg3 vg3 r3 vss rppd w=1u l=60u b=0
XMr3 r3 r3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=3p as=3p pd=16.4u ps=16.4u
XRb3 vg3 vss vss rppd w=0.5u l=280u b=0
.ends kf_seg
