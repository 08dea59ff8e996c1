# Core design notes

kf_core is a cross-coupled sg13_lv NMOS pair on the split transformer, with the three tuning
switches that short the secondaries. This page covers the second version, in which the tail
feeds the primary's centre tap from above instead of sitting under the pair.

## Why the tail moved to the top

In the first version the primary's centre tap was vdd, so p and n swung around vdd and
peaked at vdd plus half the swing: 1.56 to 1.84 V against the substrate, past the 1.32 V that
the project holds every sg13_lv terminal pair to and past the kit's own 1.6 V drain-bulk
rating. No sizing fixes that, since the swing window alone puts p 0.45 V above the tap.

Now the pair's sources are at vss and an sg13_lv PMOS mirror (XMtail from its reference
XMref, 116:10) drives the centre tap ct. ct settles where the pair carries the tail current,
about one Vgs above vss (0.6 to 0.7 V), so p and n peak near 1.1 to 1.2 V at the top of the
window. The tank's ct port connects to kf_core's ct, and the mission wiring states that once,
in ip/kf_osc.spice.

| device | size | why |
|---|---|---|
| XMa, XMb | 24u/0.13u, 12 fingers | gm 7 to 9 mS at about 1.1 mA each; wider pairs gave no more loop gain once the tank was re-centred on their capacitance |
| XMref, XMtail | 30u and 348u, l = 0.25u, 3u fingers | about 8 uA/um, so Vsg is 0.70 V at ss_hot and the icore pin stays near 0.38 V at 1.08 V, above the 0.25 V that kf_bias's regulated sink needs |
| XMen, XMenr | 232u and 20u, at the mirror's ratio | the enable switch above the tail and its always-on replica above the reference, about 40 mV at 2.9 mA |
| XMi1, XMi2 | 4u | en inverted for the switch's 0.35 pF gate |
| XMl | 0.5u/2u, gate at vdd | a ~20 uA leak that holds enb about 20 mV under vdd while en is low, so the en edge cannot kick it past the supply |
| XCct | 0.5 pF | ct to vss; with the tail's drain and wiring about 0.9 pF, under the 1 pF at which ct holds its no-swing level while the swing grows |
| XCg | 2 pF | gate line to vdd: with the reference's 1/gm a pole near 170 MHz for bias noise that the pair mixes down from 2 f0 |
| XCk | 0.2 pF | gate line to enb: cancels the charge that the tail's Cgs puts on the gate line when xs jumps at enable |
| XMrb, XMcap, XMnb, XMpc | NMOS l = 0.5u and 1u, PMOS l = 0.25u | the capped boost (below); XMrb is 4u/0.5u because 8u/1u loaded vg2 enough to slow its driver |
| XMs1 to XMs3 | 70u/0.13u | unchanged: R_on about 12 ohm at a 1.08 V gate, R_on C_off about 0.55 ps |

The en switch closes while the mirror's gate stays biased, so start-up is the growth of the
oscillation. When it closes, the switch's node xs jumps by about 0.5 V, and the tail's Cgs
lifts the gate line by about 50 mV. Without XCk that took 2.5 ns to recover through the
reference, XCg and the boost loop, and the swing crept to its final value for 6 ns (start-up
3.6 ns at ss_hot). enb falls by vdd at the same moment, so 0.2 pF from enb carries the
opposite charge.

## Temperature: a PTAT share in icore

The coils' loss now rises 0.2%/K, so Rp is 6.8% higher at -40 C and 4.1% lower at 85 C than
at 27 C. The core's own gm falls with temperature too, and at ss_hot its loop gain at rest is
near 1.3, where the swing is set by gm more than by the tail current. So icore from kf_bias is
half a copy of ibias and half a PTAT current (a Widlar stage fed from ibias, no start-up
needed): about 905 ppm/K, 188 uA at -40 C, 201 uA at 27 C and 211 uA at 85 C at tt process.

We chose this over an amplitude loop, which would have added a feedback loop, its stability
and its start-up to show at every corner, for a problem that one fixed coefficient covers.
A steeper coefficient was tried on a behavioural icore: proportional to T it lifted the least
swing at ss_hot from 0.52 to 0.60 V, but the tuning-gain ratio at ff_cold rose from 3.1 to
3.6, because the top-biased pair's capacitance moves with the swing and a lower swing at
cold makes the steps of the tuning curve more uneven. The sweeps that decided it are in
doc/failures.md.

## The capped boost

The tank's Rp falls from the bottom of the band to the middle, where two secondaries are
part-way on. XMrb, a long-channel replica of s2's switch on s2's own gate drive, draws extra
current from the reference as vg2 enters its window, and the tail follows. XMcap caps it: its
gate is a copy of the reference current (XMpc into XMnb), so the boost is at most a fifth of
the reference, a quarter of icore. It is a positive current loop with no integrator, of return
ratio at most 0.2 (boost_loop bench, row boost_loop_gain at most 0.25). XMcap sits above
XMrb because icore is only about 0.4 V above vss at 1.08 V, and a follower under it gave
almost no boost there.

## The swing at the band's bottom

The swing is largest where the band starts. There only s1 is part-way on, near the start of
its window, where the loss that it reflects into the primary is still small, so the tank's
Rp is at its highest and the tail has no boost yet. At ff_cold the swing falls from 0.98 V
at vg1 = 0.47 V to 0.84 V at 0.61 V, and it follows vg1 (the tank's state), not the
frequency: a larger trim moves the band and leaves the swing at each vg1 within a few mV.
What sets the swing at 22.5 GHz is therefore how far into s1's window 22.5 GHz falls, and
the trim across p/n in the top cell (XCtrim in ip/kf_osc.spice, 10.1 fF) places it. Each
extra fF moves the band down by about 0.85% at its bottom and 1% at its top. The sweep
prints the swing at both band edges (swing_edge_low_v and swing_edge_high_v, read between
the levels around each edge).

| corner | swing at 22.5 GHz | swing at 25.5 GHz | f at vtune 0.1 / 1.0 V | tuning-gain ratio |
|---|---|---|---|---|
| tt | 0.808 V | 0.677 V | 21.77 / 26.57 GHz | 2.37 |
| ss_hot | 0.742 V | 0.556 V | 21.60 / 25.90 GHz | 1.95 |
| ss_cold | 0.771 V | 0.620 V | 21.62 / 26.29 GHz | 2.10 |
| ff_cold | 0.850 V | 0.785 V | 21.93 / 26.99 GHz | 2.40 |
| ss_bcs (crossing) | 0.882 V | 0.696 V | 22.12 / 26.92 GHz | 1.91 |
| ff_wcs (crossing) | 0.786 V | 0.733 V | 21.45 / 26.33 GHz | 2.57 |

These are the sweeps on the drawn core's extraction in the CI run of 79136eb (the four
locked corners) and in `make crossings` on 50432e1 (ss_bcs and ff_wcs), with the same
circuits. ss_bcs sets the trim: with bcs capacitors the band sits highest, so 22.5 GHz
falls nearest the start of s1's window. The trim's cost is at the band's top: f(1.0 V) at
ss_hot has 1.6% of margin, and at tt 25.5 GHz falls at the start of the s2-to-s3
hand-over, so the sweep's 0.65 to 0.70 V interval (10.1 GHz/V) counts in the band and the
ratio at tt is 2.37. Under mismatch (row kvco_ratio_mc, ten samples at tt) it was 1.79 to
3.43 in that run; in the CI run of 0dcea5d, whose draws differ because kf_seg's device list
changed with its start-up, it is 2.07 to 2.68, so the row is met on those draws alone.

We kept the tail as it is. A replica of s1 on vg1, capped like the boost, would be a
square-law device: at ff_cold a 4u/0.5u replica carries 93 uA at vg1 = 0.52 V (22.5 GHz)
against 174 uA at 0.61 V (23.3 GHz), so a boost that gives the current back by 23.3 GHz is
half on at 22.5 GHz already. A tail 3% lower at the band's bottom would take a base 6% lower,
and with the vg2 boost on top the loop's return ratio would reach 0.26, past boost_loop_gain.
A steeper temperature coefficient in icore would leave tt, where the swing at 22.5 GHz was
0.87 V, and it costs tuning-gain ratio at ff_cold (section on temperature).

## Loop gain and headroom

The loop_gain bench puts the oscillator at rest (no swing) at each of the 19 tuning levels and
takes the real part G of the admittance across p/n with the core on and off. The loop gain is
(G_off - G_on) / G_off at the resonance with the core on: the pair's negative conductance over
the tank's loss. It also prints the tail's least source-drain voltage, which is smallest at
rest because ct is then at its highest.
