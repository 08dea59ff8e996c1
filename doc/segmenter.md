# Segmenter design notes

kf_seg turns the one tuning voltage into the three switch gate drives vg1, vg2 and vg3, so
that each secondary of the transformer is shorted in turn. vtune reaches gates only, since a
PLL loop filter drives it.

## How it works

A small bandgap inside kf_seg sets the current of one rppd ladder, so the taps t1 < t2p <
t2 < t3 are resistor ratios times a bandgap voltage. They keep their place across the
resistor corner, and with them the windows keep their place in vtune. Each stage is a linear,
source-degenerated pseudo-differential transconductor: one device on vtune, its twin on a
tap, each with its own rppd source resistor Rs. The two currents are summed with opposite
signs at the input xN of a shunt-feedback gate driver, so

    vgN = Vgs(MaN) + S_N x Rf,   S_N = net current drawn out of xN, linear in vtune

The driver is an NMOS MaN (drain vgN, gate xN) with the switch's L, so its Vgs follows the
switch threshold and the drive is referenced to the switch's Vth at every corner. A PMOS
source MbN feeds vgN, and Rf with Cf closes the loop from vgN to xN. The loop holds vgN at
about 1.5 kohm across the whole range, so a switch gate settles in well under 2 ns. The
driver clamps by itself: MaN goes into triode at the bottom (the off-level) and MbN at the
top (the on-level). No current is rectified, so there are no slow diode knees in the range.

The input types follow the taps. s1 has a PMOS pair on t1. s2 has an NMOS pair on t2 for its
window and a weaker PMOS pair on t2p (the foot) that pulls vg2 down at low vtune. s3 has an
NMOS pair on the ladder top, mirrored 1:2 into x3, and XMc3 limits how far x3 rises while
the driver is clamped at the bottom. Each NMOS pair reaches xN through mirrors whose diodes
keep about 5 uA flowing, so a mirror never collapses when its input device cuts off; both
sides carry the same 5 uA, so it cancels at xN.

## Ladder current

The ladder's current comes from a current-mode bandgap. XMra and XMrb feed two nodes at Vbe:
ra carries XQ1a and XQ1b (one emitter each) beside R1, and rb carries R0 in series with
XQ2a to XQ2d (ten emitters each) beside an equal R1. The error amplifier (XMoa, XMob with
PMOS loads) holds ra and rb together, so each branch carries

    I = Vbe / R1 + VT ln(20) / R0

and XMrl copies five times that into the ladder. Every tap is then a ratio of rppd
resistors times Vbe and VT ln(20), and the resistor corner drops out. R1 and R0 set the taps
at tt to t1 0.255 V, t2p 0.440 V, t2 0.631 V and lt 0.789 V (about 100 uA in the ladder),
rising 210 ppm/K. iseg biases only the error amplifier's tail, the keep-alives and the
drivers' PMOS line.

| part | devices | why |
|---|---|---|
| branch mirror | XMra, XMrb 72u/1u | 20 uA in moderate inversion, so that each keeps 0.28 V of Vsd at ss_cold, 1.08 V |
| ladder copy | XMrl 360u/1u, 1:5 | gate behind XRg1 and XRg2 (52 kohm) with XMcg (10 pF to vdd); the ladder top on XMcl (12 to 15 pF) |
| npn13G2 | 2 x Nx=1 against 4 x Nx=10 | the kit spreads each device's area by 10 %, so more devices a side average it down |
| R1, R0 | 2 x 53.86u and 18.94u at w = 0.5u | the taps and their temperature slope |
| error amplifier | 16u/4u pair, 18u/2u loads, 5 uA tail from iseg | the loads run at the mirror's density, so the amplifier adds no offset of its own |
| compensation | XCc 2.4 pF with XRz 5.2 kohm | phase margin above 80 degrees on the drawn loop |
| start-up | XQs (npn13G2, Nx=1, on ra), XMsp:XMsq 1:3, XMsn 0.4u/40u, XMsk | pulls rg down until a copy of Q1a carries a third of XMsn's 1 to 3 uA |

The loop has a second resting point: wherever the npn13G2s carry no current, each branch
is R1 alone, ra equals rb at any current, and the amplifier's offset decides where it
rests. The start-up therefore senses the npn13G2s themselves: XQs, a copy of Q1a on ra,
drives a 1:3 PMOS mirror onto sx against XMsn's sink, and while sx is low XMsk pulls rg
down. It lets go once XQs carries a third of the sink, about 0.3 to 1 uA; there Q2's branch
already takes far more current than Q1's, so ra stands above rb and the loop regenerates by
itself up to its operating point. At the operating point XQs carries 2.9 to 4.4 uA, sx sits
within 0.04 V of vdd and XMsk is off; XQs's base current moves the ladder top by under
0.03 % at tt. XMsn's gate is at vdd rather than on iseg, so that with ibias late
sx still returns low.

The seg_ref bench checks the reference on the drawn cell: the taps, the start-up after vdd
and ibias ramp up together in 1 us and in 100 us (row seg_ref_startup), and the loop gain
from Tian's double injection at the error amplifier's output (row seg_ref_pm); row
seg_ref_startup_mc repeats the ramps in 10 mismatch samples at each locked corner and
crossing. The powerup_band bench powers the whole IP up from vdd = 0 and reads the band's
ends from the state that it reaches (rows powerup_coverage_low and _high, and their _mc
twins with 10 samples at tt). The results at the locked corners (CI run of 0dcea5d) and the
crossings (`make crossings`, doc/crossings.md):

| | tt | ss_hot | ss_cold | ff_cold | ss_bcs | ff_wcs | ff_hot_lv | ss_cold_hv |
|---|---|---|---|---|---|---|---|---|
| ladder top (V) | 0.789 | 0.800 | 0.782 | 0.776 | 0.785 | 0.773 | 0.789 | 0.782 |
| after either ramp, from its operating point (%) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| the same, worst of 10 mismatch samples (%) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| phase margin (deg) | 89.6 | 95.4 | 82.5 | 80.3 | 82.2 | 80.1 | 92.7 | 80.9 |
| crossover (MHz) | 7.2 | 5.0 | 11.9 | 11.4 | 10.8 | 12.7 | 5.2 | 12.8 |
| loop gain at 10 Hz (dB) | 38.3 | 36.1 | 39.0 | 41.0 | 38.3 | 41.7 | 35.9 | 41.3 |
| ladder top against vdd, steepest (%/V) | 3.7 | 5.6 | 0.03 | 0.3 | 0.2 | 0.1 | 5.5 | 0.03 |

The supply figure is the steepest 10 mV step between 1.08 and 1.32 V, and at the hot corners
it lies at the bottom of that range. There XMrl, with its drain at the ladder top (0.79 V),
has 0.14 V less across it than XMra, whose drain is at Vbe (0.65 V when hot), so the two see
different output conductance. At 1.2 V and tt the ladder top moves 16 mV/V, 4.3 mV over the
whole supply range.

Noise on the taps goes straight onto the gates, so the ladder copy is filtered twice: its
gate through XRg1, XRg2 and XMcg, and its output by XMcl. At tt the ladder top carries 430,
92 and 6.5 nV/rtHz at 100 kHz, 1 MHz and 10 MHz (.noise of the drawn cell), and the noise
bench's segmenter FM term at 10 MHz is -85.7 dBc/Hz at its worst tuning (vtune 0.5 V),
-99.8 at 0.1 V and -107.4 at 1.0 V.

## Windows

At tt (seg_dc, where vgN crosses 0.45 V and 0.80 V) the windows are about 0.05 to 0.48 V for
s1, 0.41 to 0.73 V for s2 and 0.61 to 0.85 V for s3. s1 starts well before 0.1 V, so its
gate is already about 75 mV above the switch threshold at the bottom of the range, past the
entry dip with room for mismatch. s3 ends early enough for vg3 to be fully on (at least
0.9 V) at vtune 1.0 V at the slow corners. Each window overlaps the next by a quarter to a
third, because a switch does most of its tuning within 0.25 V of its threshold. At other
corners the crossings move with the switch threshold, by design, and not with the resistor
corner. seg_dc prints where each drive passes 0.5 V (x1_half, x2_half, x3_half), and a
crossing with the same transistors lands within 10 mV whatever the passives:

| vtune where vgN passes 0.5 V | tt | ss_hot | ss_cold | ss_bcs | ss_cold_hv | ff_cold | ff_wcs | ff_hot_lv |
|---|---|---|---|---|---|---|---|---|
| vg1 | 0.123 | 0.092 | -0.048 | -0.032 | -0.009 | 0.132 | 0.124 | 0.232 |
| vg2 | 0.442 | 0.430 | 0.366 | 0.368 | 0.356 | 0.445 | 0.436 | 0.525 |
| vg3 | 0.642 | 0.635 | 0.603 | 0.610 | 0.596 | 0.639 | 0.627 | 0.696 |

At fast-hot and 1.08 V the drives pass 0.5 V later because MaN's Vgs is lowest there, and
vg2 and vg3 reach only 0.834 and 0.849 V at vtune 1.0 V (vg1 0.893 V, its driver's own
clamp), under the 0.9 V of seg_on_level.

## Mismatch

The ladder's current spreads by 1.4 % (sigma, 15 samples at tt, the ladder top 11 mV),
mostly from the npn13G2s' area spread and the error amplifier's offset, and every tap moves
with it in proportion. Over ten samples at tt (`signoff sim signoff/kemflux.toml seg_dc
--corner tt --samples 10`) the 0.5 V crossings spread 0.116 to 0.156 V for vg1 (sigma
12 mV), 0.420 to 0.478 V for vg2 (22 mV) and 0.614 to 0.671 V for vg3 (24 mV).

A window edge moves with the offset of its pair and with the current error of the mirror
that copies the tap side into xN, about 14 mV per uA through Rf. The tap-side mirrors carry
a constant current, so they are long (L 0.6 um) for matching. The vtune-side mirrors are in
the signal path and stay at L 0.3 um, because longer ones slowed the gates past the sweep's
settle check.

## Moving a window

The ladder is rppd at w = 2 um and about 100 uA, roughly 13 mV per um of length, and a
crossing moves about as much as its tap.

| to move | change | note |
|---|---|---|
| s1's window | XRL1 | lengthening it moves every tap up; to move s1 alone, take the same length off XRL2a |
| s2's window | XRL2a | moves s2 and s3; to move s2 alone, put the same length back on XRL3 |
| s2's foot | XRL2b | sets t2 - t2p |
| s3's window | XRL3 | alone |
| every tap at once | R1 (all four halves) and R0 by one factor | the taps scale inversely, the temperature slope stays |
| a window's width | both resistors of a pair, equally | width ~ (Rs + 1/gm) / Rf; s2's foot resistors stay about 1.4x the main ones |
| levels | MaN's width (off), MbN's current and width and Rf (on) | a wider s2 costs on-level at ss_hot |
| speed | Rf (Cf + Cx), MaN's gm | Cf near the capacitance on xN for critical damping |

Widening a window moves its 0.45 V crossing down and its 0.80 V crossing up, around the
point where vgN = Vgs(MaN), about 0.5 to 0.6 V at tt.
