# Segmenter design notes

kf_seg turns the one tuning voltage into the three switch gate drives vg1, vg2 and vg3, so
that each secondary of the transformer is shorted in turn. vtune reaches gates only, since a
PLL loop filter drives it.

## How it works

A copy of iseg runs through one rppd ladder, so the taps t1 < t2p < t2 < t3 are I x R and
move with the resistor corner rather than with vdd. Each stage is a linear,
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

## Windows

At tt (seg_dc, where vgN crosses 0.45 V and 0.80 V) the windows are about 0.05 to 0.48 V for
s1, 0.41 to 0.73 V for s2 and 0.61 to 0.85 V for s3. s1 starts well before 0.1 V, so its
gate is already about 75 mV above the switch threshold at the bottom of the range, past the
entry dip with room for mismatch. s3 ends early enough for vg3 to be fully on (at least
0.9 V) at vtune 1.0 V at the slow corners. Each window overlaps the next by a quarter to a
third, because a switch does most of its tuning within 0.25 V of its threshold. At other
corners the crossings move with the switch threshold (by design) and with the resistor
corner. A bench that feeds more than kf_bias's 100 uA moves every window early, s3's most.

## Mismatch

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
| a window's width | both resistors of a pair, equally | width ~ (Rs + 1/gm) / Rf; s2's foot resistors stay about 1.4x the main ones |
| levels | MaN's width (off), MbN's current and width and Rf (on) | a wider s2 costs on-level at ss_hot |
| speed | Rf (Cf + Cx), MaN's gm | Cf near the capacitance on xN for critical damping |

Widening a window moves its 0.45 V crossing down and its 0.80 V crossing up, around the
point where vgN = Vgs(MaN), about 0.5 to 0.6 V at tt.
