* kf_seg: tuning segmenter. One tuning voltage, three staggered switch gate drives.
*
* Ports: vtune vg1 vg2 vg3 iseg vdd vss
*   vtune  0.1 to 1.0 V from the PLL loop filter; it reaches gates only
*   vgN    gate of tuning switch N in kf_core (70u / 0.13u, 65 to 110 fF, plus ~10 fF of
*          wire); s1 turns on first
*   iseg   about 100 uA sourced into this pin by kf_bias while vdd is up; sunk here by a diode
*
* (Kemflux architecture, sections Blocks/kf_seg and Tank and tuning; design review DR-2,
* DR-6, DR-7.)
*
* How it works. A copy of iseg runs through one rppd ladder, so the taps t1 < t2p < t2 < t3
* are I * R: they move with the resistor corner, not with vdd. Each stage is a linear,
* source-degenerated pseudo-differential transconductor (one device on vtune, its twin on
* a tap, each with its own rppd source resistor Rs) whose two currents are summed, with
* opposite signs, at the input xN of a shunt-feedback gate driver:
*
*     vgN = Vgs(MaN) + S_N * Rf,   S_N = net current drawn out of xN, linear in vtune
*
* The driver is an NMOS MaN (drain vgN, gate xN; same L as the switch, so its Vgs follows
* the switch threshold: the drive is referenced to the switch's Vth at every corner), a
* PMOS current source MbN into vgN, and Rf with Cf from vgN to xN. Its loop holds vgN at a
* low impedance (about 1/gm of MaN, ~1.5 kohm) across the whole range, so the switch gate
* settles in well under 2 ns; S_N * Rf sets the level, Cf the loop's damping. The driver
* clamps by itself: at the bottom MaN goes into triode (off-level), at the top MbN does
* (on-level). No current is rectified, so there are no slow diode knees inside the range.
* Input types follow the taps (PMOS low, NMOS high):
*   s1  PMOS pair on t1; its vtune device's drain feeds x1 directly
*   s2  NMOS pair on t2 (the window and the run to the on-level) plus a weaker PMOS pair on
*       t2p (the foot: it pulls vg2 down at low vtune, towards the off-level)
*   s3  NMOS pair on t3 (the ladder top), mirrored 1:2 into x3; XMc3 limits how far x3
*       rises while the driver is clamped at the bottom, so s3 leaves its off-level quickly
* NMOS pairs reach xN through mirrors; each mirror diode keeps ~5 uA (XK*) flowing so that
* it never collapses when its input device cuts off (both sides carry the same ~5 uA, so
* it cancels at xN).
*
* Windows at tt (seg_dc: vtune where vgN crosses 0.45 V and 0.80 V, x*_lo / x*_hi):
*   s1 0.05..0.48, s2 0.41..0.73, s3 0.61..0.85 V. They spread the tuning over more of
*   0.1 to 1.0 V: in the whole-IP sweep at tt the band (22.5 to 25.5 GHz) lies from vtune
*   0.24 to 0.70 V. s1 starts well before 0.1 V, so its gate is about 75 mV above the
*   switch threshold there, past the entry dip with room for mismatch. s3 ends early
*   enough that vg3 is on (>= 0.9 V) at vtune 1.0 V at the slow corners. Each window
*   overlaps the next by a quarter to a third, more than the 0.45 / 0.80 V crossings
*   suggest is needed, because a switch does most of its tuning within 0.25 V of its
*   threshold.
*   At other corners the crossings move with the switch threshold (by design) and with
*   the resistor corner (the taps); seg_dc also prints the threshold-referenced windows
*   w*_lo / w*_hi. iseg comes from kf_bias (about 100 uA); a bench that feeds more moves
*   every window early, s3's most.
*
* Mismatch. A window edge moves with the offset of its pair and with the current error
* of the mirror that copies the tap side into xN (times Rf, about 14 mV per uA). The
* tap-side mirrors carry a constant current, so they are long (L 0.6 um) and large for
* matching; the vtune-side mirrors are in the signal path and stay short (L 0.3 um):
* longer ones slowed the gates past the sweep's settle check.
*
* Knobs (where each window sits, and how to move it). Ladder: rppd w = 2 um, about 100 uA,
* ~13 mV per um of length. A crossing moves about as much as its tap.
*   - s1's window (both crossings): t1, set by XRL1. Lengthening XRL1 moves every tap up;
*     to move s1 alone, take the same length off XRL2a.
*   - s2's window: t2p and t2 together, set by XRL2a (moves s2 and s3); to move s2 alone,
*     put the same length back on XRL3. XRL2b sets t2 - t2p (where the foot pair sits
*     under the main pair).
*   - s3's window: t3 (the ladder top), set by XRL3 alone.
*   - window widths (vtune span from 0.45 to 0.80 V) ~ (Rs + 1/gm) / Rf: lengthen a
*     stage's pair resistors (both of a pair, equal) to widen it, in proportion. s1:
*     XR1t/XR1v; s2: XR2t/XR2v (main) with XR2pt/XR2pv (foot, keep ~1.4x the main);
*     s3: XR3t/XR3v. Widening moves the 0.45 V crossing down and the 0.80 V one up
*     around the point where vgN = Vgs(MaN) (~0.5 to 0.6 V at tt). A wider s2 costs
*     on-level at ss_hot, where vg2 at vtune 1.0 V is only just past its window.
*   - levels: off-level by the driver's bottom clamp (MaN's width) and the foot; on-level
*     by MbN's current and width (headroom at 1.08 V) and by Rf.
*   - speed: Rf * (Cf + Cx) and MaN's gm; Cf near the capacitance on xN (critical damping).
*
* Measured (seg_dc, schematic, tt / ss_cold / ff_cold / ss_hot): seg_drift_mv 1.58 / 2.99 /
* 1.07 / 3.25 in the 50 mV, 4 ns staircase through 2 kohm; on_min_v 1.00 / 0.97 / 1.02 /
* 0.91 V; off_max_v 0.21 / 0.39 / 0.17 / 0.27 V.
* The off-level of s2 at vtune 0.1 V is above 0.25 V at the slow corners (it follows the
* switch threshold up, and s2's NMOS pair is cut off below ~0.4 V there, leaving only the
* foot pair to pull vg2 down).
*
* Supply current (seg_dc's i_ma, kf_seg's own, not iseg): 0.94 mA at tt, 1.11 mA at
* ff_cold (1.32 V), 0.69 to 0.77 mA at the slow corners. Each driver needs 80 to 120 uA
* for its gm (the gate settles in under 2 ns on a 50 mV step).
*
.subckt kf_seg vtune vg1 vg2 vg3 iseg vdd vss
*
* ---- bias: iseg into a diode; copies for the ladder and, apart, the drivers' sources
* 100 uA diode, 10 x 2u/1u: Vgs ~0.48 V at ss/-40 C, leaves kf_bias's PMOS its headroom
XMbi iseg iseg vss vss sg13_lv_nmos w=20u l=1u ng=10 ad=6p as=6p pd=32u ps=32u
* 20 uA copy into the ladder's PMOS diode (1:5 below: 100 uA into the ladder)
XMbo pb iseg vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
XMbp pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
* ~100 uA into the ladder top (~0.8 V at tt); this bias line feeds nothing else, so the
* gate steps do not reach the taps through it
XMbl lt pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=6p as=6p pd=32u ps=32u
* drivers' bias line: 60 uA diode (1/gm ~2 kohm) and 600 fF to vdd (20u x 20u cmim), so
* the gate steps coupled in through MbN's Cgd move it by well under 1 mV
XMbo2 pd iseg vss vss sg13_lv_nmos w=12u l=1u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XMbd pd pd vdd vdd sg13_lv_pmos w=12u l=0.25u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XCpd pd vdd cap_cmim w=20u l=20u
*
* ---- the ladder: one rppd string, all segments w = 2 um (matching), ~100 uA
* XRL3: t3 - t2 ~0.15 V (s3's window above s2's, overlapping it by a third, which the
* hand-over needs at ss_cold)
XRL3 lt t2 vss rppd w=2u l=11.5u b=0
* XRL2b: t2 - t2p ~0.21 V (s2's foot pair below its main pair)
XRL2b t2 t2p vss rppd w=2u l=14u b=0
* XRL2a: t2p - t1 ~0.18 V (s2's window above s1's; 10 mV less than first placed, for more
* overlap at the s1-to-s2 hand-over, where the drawn core's gain dipped at ff_cold)
XRL2a t2p t1 vss rppd w=2u l=13.6u b=0
* XRL1: t1 ~0.24 V (s1's 0.45 V crossing at vtune 0.05 V)
XRL1 t1 vss vss rppd w=2u l=18.8u b=0
*
* ==== stage s1: PMOS pair on t1, into x1
* Rs 9.4 kohm each (36u): with Rf 14 kohm, vg1 rises ~0.85 V per V of vtune (window 0.43 V)
XR1t vdd s1t vss rppd w=1u l=36u b=0
XR1v vdd s1v vss rppd w=1u l=36u b=0
* input pair, 6 x 2u/0.3u: gm ~4x 1/Rs; 3.6 um2 of gate each keeps vtune's load small
* (~2 kohm x 0.1 pF in all)
XM1t d1t t1 s1t vdd sg13_lv_pmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
* vtune side: its drain current (57 uA at 0.1 V, 0 past ~0.75 V) sourced into x1
XM1v x1 vtune s1v vdd sg13_lv_pmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
* tap side (~35 uA, constant) into a diode, copied 1:1 out of x1; 4 x 2u/0.6u for matching
XM1d d1t d1t vss vss sg13_lv_nmos w=8u l=0.6u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM1k x1 d1t vss vss sg13_lv_nmos w=8u l=0.6u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
*
* ==== stage s2: NMOS pair on t2 (main) and PMOS pair on t2p (foot), both into x2
* -- main: Rs 13 kohm each (50u)
XR2t s2t vss vss rppd w=1u l=50u b=0
XR2v s2v vss vss rppd w=1u l=50u b=0
* input pair, 4 x 2u/0.3u
XM2t d2t t2 s2t vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM2v d2v vtune s2v vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
* keep-alive, ~5 uA each (2u/2u copies of XMbi): the mirror diodes never collapse
XK2t d2t iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK2v d2v iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tap side: PMOS diode, copy sourced into x2 (6 x 2u/0.6u, for matching)
XM2td d2t d2t vdd vdd sg13_lv_pmos w=12u l=0.6u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
XM2tk x2 d2t vdd vdd sg13_lv_pmos w=12u l=0.6u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
* vtune side: PMOS diode, copy into an NMOS diode, copy drawn out of x2 (short L: the
* signal path, ~50 ps a mirror)
XM2vd d2v d2v vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2vc n2 d2v vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2nd n2 n2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
XM2nk x2 n2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
* -- foot: Rs 18.7 kohm each (72u), ~0.7x the main pair's gm; its vtune device sources
* into x2 at low vtune (27 uA at 0.1 V) and cuts off past ~0.75 V at tt
XR2pt vdd s2pt vss rppd w=1u l=72u b=0
XR2pv vdd s2pv vss rppd w=1u l=72u b=0
XM2pt d2pt t2p s2pt vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2pv x2 vtune s2pv vdd sg13_lv_pmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM2pd d2pt d2pt vss vss sg13_lv_nmos w=4u l=0.6u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
XM2pk x2 d2pt vss vss sg13_lv_nmos w=4u l=0.6u ng=2 ad=1.2p as=1.2p pd=6.4u ps=6.4u
*
* ==== stage s3: NMOS pair on t3 (= the ladder top), mirrored 1:2 into x3
* Rs 7.8 kohm each (30u): with the 1:2 mirrors and Rf 10.3 kohm, the steepest window
* (0.24 V); the 1:2 keeps the input currents (<= 76 uA) low enough for headroom
XR3t s3t vss vss rppd w=1u l=30u b=0
XR3v s3v vss vss rppd w=1u l=30u b=0
XM3t d3t lt s3t vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XM3v d3v vtune s3v vss sg13_lv_nmos w=8u l=0.3u ng=4 ad=2.4p as=2.4p pd=12.8u ps=12.8u
XK3t d3t iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XK3v d3v iseg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* tap side: diode 8 x 2u/0.6u, copy 1:2 sourced into x3 (long, for matching)
XM3td d3t d3t vdd vdd sg13_lv_pmos w=16u l=0.6u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3tk x3 d3t vdd vdd sg13_lv_pmos w=32u l=0.6u ng=16 ad=9.6p as=9.6p pd=51.2u ps=51.2u
* vtune side: wide PMOS diode (8 x 2u/0.3u, Vsg <= 0.45 V at 80 uA) so that XM3v keeps its
* Vds at vtune 1.0 V and 1.08 V, hot; then NMOS diode and a 1:2 copy out of x3
XM3vd d3v d3v vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3vc n3 d3v vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=4.8p as=4.8p pd=25.6u ps=25.6u
XM3nd n3 n3 vss vss sg13_lv_nmos w=6u l=0.3u ng=3 ad=1.8p as=1.8p pd=9.6u ps=9.6u
XM3nk x3 n3 vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=3.6p as=3.6p pd=19.2u ps=19.2u
*
* ==== gate drivers (shunt feedback), one per output
* MaN 3 x 2u/0.13u: L of the switch, so Vgs(MaN) ~0.5 V at tt follows its threshold;
*   gm ~1 mS at 60 to 110 uA
* MbN 8 x 2u/0.25u: ~80 uA (s3: 12 x 2u, ~120 uA, for its larger Rf current), Vsd,sat
*   ~0.12 V so vgN still reaches ~0.95 V at 1.08 V
* Rf 14.2 kohm (55u; s2 15.5 kohm, 60u, for its on-level at ss_hot; s3 10.3 kohm, 40u):
* V per A of S_N
* Cf 13.5 fF (3u x 3u cmim; s3 11.8 fF): about the capacitance on xN, for a damped loop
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
* x3 clamp, 1u/0.13u diode x3 -> vg3: conducts only when x3 sits ~0.35 V above vg3, i.e.
* while the driver is clamped below its range
XMc3 x3 x3 vg3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends kf_seg
