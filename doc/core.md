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

## Loop gain and headroom

The loop_gain bench puts the oscillator at rest (no swing) at each of the 19 tuning levels and
takes the real part G of the admittance across p/n with the core on and off. The loop gain is
(G_off - G_on) / G_off at the resonance with the core on: the pair's negative conductance over
the tank's loss. It also prints the tail's least source-drain voltage, which is smallest at
rest because ct is then at its highest.
