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
* Each vgN is loaded by rppd Rl in series with a diode-connected replica of the switch
* (sg13_lv_nmos, one 2.5 um finger, L = 0.13 um), with a bleed rppd Rb to vss. With no
* stage current the bleed holds vgN at 0 V (off); once the replica conducts, vgN =
* Vgs(replica) + I * Rl, so the window is referenced to the switch's own threshold: about
* 3 uA puts vgN at Vth - 0.05 V and 22 uA at Vth + 0.35 V, at every corner.
*
* Knobs (where each window sits, and how to move it):
*   - window start of stage N ~ tap tN + 0.05 V. Move it with the ladder segment(s) below
*     tN: XRL1 sets t1 alone; XRL2 adds to t2 and t3; XRL3 adds to t3 only. 100 uA * R;
*     rppd is ~258 ohm per square, so 1 um of length at w = 2 um is ~129 ohm = 12.9 mV.
*   - window width (vtune span from Vth - 0.05 to Vth + 0.35) ~ 19 uA * Rs / N_out: set by
*     the source resistors XRxxx (Rs, 26 kohm) and the output mirror ratio N_out (2).
*     Widen a window by lengthening that stage's Rs pair (both resistors of the pair, equal).
*   - s2's blend: the NMOS pair's source resistors (XR2nv, XR2nt) set how steeply vg2 goes
*     on once the PMOS pair runs out of headroom.
*   - gate span inside the window (Vth - 0.05 to Vth + 0.35 V): Rl (XRg*) and Rb (XRb*).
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
* ---- the ladder: one rppd string, all segments w = 2 um (matching), ~0.11 mA
* rppd at w = 2 um: ~129 ohm per um of length plus ~35 ohm of ends
* XRL4: t3 - t2n (s3's window start, less t2n)
XRL4 lt t2n vss rppd w=2u l=2.1u b=0
* XRL3: t2n - t2 (where s2's NMOS half takes over from its PMOS half)
XRL3 t2n t2 vss rppd w=2u l=9u b=0
* XRL2: t2 - t1 (s2's window start, less t1)
XRL2 t2 t1 vss rppd w=2u l=13.4u b=0
* XRL1: t1 = 0.06 V: s1's window starts at vtune = 0.1 V
XRL1 t1 vss vss rppd w=2u l=6.5u b=0
* (the ladder top is t3: XMbl feeds it directly)
*
* ==== stage s1: PMOS pseudo-differential pair on t1
* Rs: 26 kohm each; ~20 uA per side at the tap, gm_eff ~ 1/Rs sets the window width
XR1pt vdd s1t vss rppd w=1u l=72u b=0
XR1pv vdd s1v vss rppd w=1u l=72u b=0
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
* -- PMOS half (as s1)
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
* -- NMOS half (as s3)
XR2nt s2nt vss vss rppd w=1u l=150u b=0
XR2nv s2nv vss vss rppd w=1u l=150u b=0
XM2nt d2t t2n s2nt vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2nv y2 vtune s2nv vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=12u ps=12u
XM2dt d2t d2t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2ct y2 d2t vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2dz2 y2 y2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=25.2u ps=25.2u
XM2o2 vg2 y2 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 ad=9.6p as=9.6p pd=50.4u ps=50.4u
*
* ==== stage s3: NMOS pseudo-differential pair on t3 (= the ladder top)
* Rs: 26 kohm each
XR3nt s3nt vss vss rppd w=1u l=70u b=0
XR3nv s3nv vss vss rppd w=1u l=70u b=0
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
* Rl 15.5 kohm (1u x 60u): 0.4 V of gate span for ~19 uA of stage current
* replica: one finger of the switch (2.5u / 0.13u): its Vgs at ~3 uA is Vth - 0.05 V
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
