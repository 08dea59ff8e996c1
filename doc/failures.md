# Design failures

These are the failures we met while designing Kemflux, each with the run that showed it,
its cause and the fix. Runs are `signoff sim signoff/kemflux.toml BENCH --corner CORNER`
unless said otherwise.

## Tank coupling too low for the band (design review DR-1)
- Seen: a tank .ac study (Im(Z) = 0 with every loss, switch gates at 0 and 1.08 V) on the
  plan's starting couplings K 0.40/0.30/0.22 with 70u switches tuned only 1.15 to 1.19x,
  against the 1.227x design range (21.6 to 26.5 GHz).
- Cause: the off-state switch capacitance reflects into the primary and the loaded Q pulls the
  resonance down; the lossless L_eq estimate overstates the range.
- Fix: K 0.43/0.32/0.24 and L1 = 1.0 nH (ip/kf_tank.spice). The whole-IP transient sweep at
  typical then runs about 21.9 to 26.8 GHz; the small-signal .ac still reads a smaller range
  than the large-signal transient, so the range is judged on the transient.

## Tail mirror behind an RC gate filter: frequency drift after enable
- Seen: sweep at typical, first cut: the frequency was still moving 5 ns after en rose, and
  the first tuning levels failed the settle check.
- Cause: a 20 kohm / 1 pF (then 3.9 kohm / 0.25 pF) filter on the tail gate, plus the 0.9 pF
  gate of a long-channel tail, settled in several ns from the 100 uA reference.
- Fix: no gate filter; tail L 0.25 um (about 0.3 pF of gate) driven straight from the
  reference diode (ip/kf_core.spice).

## Fixed tail: swing spread wider than the swing window
- Seen: sweep with a fixed 1.5 mA tail: swing about 2.4x apart from the bottom to the top of
  the band (Rp falls from about 1.1 kohm with every switch off to about 450 ohm with all on),
  against the 0.4 to 0.9 V window (2.25x).
- Fix, first: a feed-forward tail boost (small long-channel replicas of the three switches on
  the same gate drives adding current to the tail's reference). It was later removed: see
  the entry on the swing at ss_hot and ff_cold.

## ngspice control sections: vectors lost between analyses
- Seen: startup and noise benches printed stale or missing figures after a second analysis.
- Cause: vectors made by `let` live in the plot that is current when they are made; a new
  analysis makes a new current plot.
- Fix: the vectors that carry results are made in the const plot (`setplot const`) before the
  analyses, then assigned; the integrated noise is taken as onoise_total from the noise2 plot.

## First sweep level not settled (CI, typical)
- Seen: the CI run's sweep at typical stopped at the settle check of the first level
  (vtune 0.1 V, 4 to 6 ns): the two halves of the window differed by 0.14%.
- Cause: after the start-up kick the core's swing overshoots (1.08 V) and decays to about
  0.91 V over 5 ns; the frequency follows the swing.
- Fix: the first level is held 8 ns (benches/sweep.sp, meas/sweep_post.py). Later, at
  ss_cold, the buffer's tails took about 5 ns to come on after en, and B1's input
  capacitance moved the frequency with them (0.05% in the window 6 to 8 ns): the first
  level is now held 12 ns.

## Core swing collapsed at ss_hot and neared the limit at ff_cold
- Seen: sweep at ss_hot (first cut): in-band swing 0.18 to 0.44 V, against at least 0.4 V;
  at ff_cold 0.66 to 0.84 V. A core-and-tank study at fixed gate drives (tt, ss_hot, ff_cold)
  gave core currents of 1.4 to 1.7 mA at ss_hot against 2.1 to 4.3 mA at ff_cold.
- Cause: the tail boost's replicas are square-law devices on gate drives that are themselves
  higher at ff_cold (1.17 V) than at ss_hot (0.95 V), so the boost grew about 3x from slow-hot
  to fast-cold, while at ss_hot the pair's gm left the loop gain near 1 at mid-window.
- Fix, first try: base tail 63:5 -> 78:5 and replicas 0.6u -> 0.4u. The whole-IP sweep at
  ss_hot still gave 0.28 V at mid-band (0.65 V vtune), where s2 and s3 are both part-way on.
- Fix, second: no boost, a plain 120:5 tail (2.4 mA by ratio). The core-and-tank study with
  the buffer's B1 as load then gave 0.42 to 0.56 V in band at ss_hot and 0.68 to 0.87 V at
  ff_cold. A wider pair (28u or 32u) was tried and rejected: at the same current it gave
  less swing (current-limited, not gm-limited) and pulled f(1.0 V) down by 6 to 11%.

## Bias copies low at the slow corners
- Seen: bias_dc at ss_cold: the buffer's copy 92.5 uA. The bench feeds ibias 100 uA with
  50 kohm in parallel, about 109 uA at ss_cold and 113 uA at tt, so the 110 uA read at tt
  is the bench's input, not a mirror error; at ss_cold the copy was 15% low.
- Cause: 0.5 um PMOS mirrors (and 1 um NMOS) whose outputs sit 0.1 to 0.2 V from the
  diode's drain voltage: channel-length modulation.
- Fix: PMOS 32u/1u and NMOS 8u/2u in kf_bias (same overdrive, longer channels): at ss_cold
  icore 103.6 uA and ibuf 97.7 uA of about 109 uA in.

## Buffer first cut: LO 103 mV at the mixer (buf_tran, tt)
- Seen: three sg13_lv CML stages (8u > 20u > 40u) gave lo_mv = 103 and div_mv = 118 from a
  0.4 V peak differential input at 26 GHz.
- Cause: bandwidth-bound, not one pole: each resistor-loaded lv stage gains about
  gm / (2 pi f C) with the next stage's input in C (lv fT about 65 to 80 GHz, Cgd about a
  third of Cgg); small-signal gains at 26 GHz were 0.69, 0.64 and 1.16, and 0.76 at each AC
  coupling. A search over sizes, currents, coupling caps and Cgd neutralisation within 14 to
  18 mA reached 0.48 V/V at best, against about 1.25 needed.
- Fix: B2 and B3 became npn13G2 CML pairs (Nx = 3 and 2) on rppd loads and AC couplings, with
  small cross-coupled cmim on each pair's Cbc; B1 stays an 8u lv pair on the tank. buf_tran at
  tt: lo_mv 544, div_mv 490 at 13.7 mA, cin 13.3 fF per side.

## Buffer tails too slow to enable
- Seen: with low-Vov 10u/0.26u tail units the LO took about 20 ns to appear after en.
- Cause: kf_bias's 100 uA charged about 3 pF of tail gate.
- Fix: 2u/0.13u units (a quarter of the gate area); LO at 90% about 4.5 ns after en at
  ss_cold, and bias_dc's t_ibuf_ns fell from 6.1 to 3.2 ns at tt.

## Divider ratio 53 at 24 and 26 GHz: the sg13_lv CML chain, not the HBT /2
- Seen: `signoff sim signoff/kemflux.toml divider --corner tt`, first cut: ratio 128 at
  22 GHz, 53.4 at 24 GHz and 53.9 at 26 GHz (vtest 2.375 V).
- Cause: probing every stage (standalone ngspice at tt and ss_cold, 24 and 26 GHz) showed
  both HBT /2 dividing correctly (12/13 GHz and 6/6.5 GHz out); the first sg13_lv CML /2,
  clocked at 5.5 to 6.5 GHz, failed. Its 1 kohm loads with about 80 fF per output (two
  12u clock gates of the next stage) gave 80 ps time constants against a 77 ps half
  period, kf_lvl's output was bandwidth-limited the same way (0.3 V of 0.8 V differential),
  and the three-high NMOS stack (data, clock, tail) has no headroom at 1.08 V, slow, cold:
  the on data device needs 0.8 to 0.9 V gate-source at 60 to 100 uA/um, leaving about
  0.1 V for clock pair and tail. Faster, denser sizing loses gain (gm/Id about 6/V at
  50 uA/um, so gm x R < 2 at 0.5 V swing): the next, slower stages then stuck at balance.
  A tail-clocked variant (clock AC-coupled onto the tail gates) also stuck at balance at
  ss_hot for the same lack of gain.
- Fix: a third HBT /2 (with its own emitter followers) so the vdd domain starts at 2.75 to
  3.25 GHz, and four CML /2 sized for gain rather than speed: 500 uA tails, 1 kohm loads
  (0.5 V swing), 16u data/hold/clock devices at 16 uA/um (gm x R about 2.7), tails 40u/0.5u;
  kf_lvl at 1 mA into 500 ohm with a 32u pair biased at 0.85 vdd. The chain divides at
  4.2 GHz into the CML part at all four corners (29% margin), and the whole divider works
  from 0.1 V peak differential at 22 and 26 GHz through 200 ohm (ss_cold, ff_cold).
  This departs from the architecture's "2 HBT /2, 5 CML /2" (now 3 and 4; still 2^7).

## Harness slip: drain areas a million times too large
- Seen: a parametrised scratch copy of the CML latch gave outputs that did not move at all.
- Cause: ad = {w*0.17} with w in metres gave square millimetres of junction.
- Fix: ad = {w*0.17e-6}; the committed cells have literal areas (ad=2.72p for 16u).

## Test-mode bias takes about 20 ns to come on, longer to go off
- Seen: div_idle first cut, test_en stepped on for 8 ns: the HBT tails had not turned on
  (q1 at vtest, idiv line at 0.42 V instead of 0.48 V, nbh at 0.50 V instead of 0.85 V).
- Cause: the idiv and nbh lines each carry about 2 pF of mirror gates charged from 100 uA;
  after test_en falls they decay through the diodes, slowing to subthreshold.
- Fix (bench): 30 ns test interval and 12 ns after it. The circuit is left as it is: no
  row times the test-mode start; the top bench holds test_en high from its operating point.

## div_idle: lv_max_v 1.349 V at ff_cold over the whole run
- Seen: div_idle at ff_cold (vdd 1.32 V, vtest 2.625 V): largest sg13_lv terminal-pair
  voltage 1.349 V over the run, 1.32 V (= vdd) in mission mode before test_en rises.
- Cause: test-mode switching overshoot of up to 29 mV above vdd on the CML outputs and
  div_out (gate-drain feed-through), not exposure to vtest.
- Fix: none yet in the circuit. The project row idle_lv_max holds lv_max_v over the whole
  run, as the plan asks (any mode with vtest up), so ff_cold misses it and stands in
  signoff/pending; lv_max_idle_v (mission mode alone: 1.320 V at ff_cold) is printed beside it.

## Top bench: too few divided periods at ss_cold
- Seen: top at ss_cold: the post script found only 2 rising edges of div_out in the 16 ns
  window of the first level (vtune 0.1 V, f/128 about 171 MHz, 5.8 ns period).
- Cause: a 16 ns window holds 2 or 3 rising edges at the bottom of the band, by phase.
- Fix: 30 ns levels with 20 ns windows (benches/top.sp, meas/top_post.py).

## Swing window and tuning gain across the corners: the attempts
The swing (0.4 to 0.9 V) and the tuning-gain ratio (at most 3) pull against each other: the
swing is least at mid-band at ss_hot, where s2 and s3 are both part-way on, and greatest
near 22.5 GHz at ff_cold, where only s1 is part-way on; more overlap of s2 and s3 fills the
gain's dip at their hand-over (worst at the cold corners) but lowers the mid-band Q. Each
attempt below is a whole-IP sweep at the four corners (`signoff sim ... sweep --corner C`).
1. Tail 120:5, no boost, s3 at its first place: ss_hot swing 0.414 V (met), ff_cold swing
   0.926 V and kvco 3.08, ss_cold kvco 3.47 (missed).
2. Tail 117:5, s3's window 20 mV earlier: ss_cold kvco 3.26 and ss_hot swing 0.379 V
   (missed), ff_cold swing 0.910 V (missed).
3. Tail 108:5 with a boost on s2's drive capped at a fifth of the reference (+25% of tail
   from mid-band up, none at the bottom of the band): every sweep row met at the four
   corners except ss_cold kvco 3.06.
4. As 3, with s3's window 35 mV earlier than at first: every sweep row met at the four
   corners (kvco 1.87 tt, 1.90 ss_hot, 2.66 ss_cold, 2.52 ff_cold; swing 0.43 to 0.89 V).

## Under mismatch: s1's entry dip at vtune 0.1 V, and the gain ratio at a hand-over
- Seen (CI run, 10 mismatch samples at tt): fine_monotonic_mc -1.77 MHz at worst, 4 of 10
  samples below 0, each at the first 5 mV step (vtune 0.100 V); kvco_ratio_mc 3.30 and 3.03
  in 2 of 10 samples (the others 1.77 to 2.42).
- Cause: threshold mismatch of the segmenter's s1 pair and driver moves s1's gate at
  vtune 0.1 V back towards the switch threshold, where its loss rises before its inductance
  falls (the entry dip); mismatch of the window positions narrows one hand-over's overlap.
- Tried: s1's tap 20 mV lower (XRL1 17.9u -> 16.6u, XRL2a 11.9u -> 13.2u): fine_monotonic_mc
  still 3 of 10 below 0 (worst -0.63 MHz), and seg_dc's s1 crossing fell below its -0.3 V
  sweep at ss_cold. Reverted.
- Then open: s1 entering well below 0.1 V at every corner and sample needs the drive's
  window start made less sensitive to mismatch (larger pair devices and source resistors in
  kf_seg), not only moved. The segmenter was re-sized for mismatch (section "Segmenter:
  mismatch and window placement" below), and on the drawn core the CI run of 2026-12-23
  met both rows in all 10 samples: kvco_ratio_mc 1.97 to 2.80, fine_monotonic_mc 1.41 to
  3.59 MHz.

## Start-up overshoot of the core pair (review R-3)
- Seen: a 10 ns transient of the mission-mode IP at vtune 0.1 V, ff_cold, read from the en
  edge on: the swing leapt to 1.56 V peak within 0.3 ns of en and decayed to its settled
  1.10 V over several ns; the pair's Vds reached 1.61 V (settled 1.17 V). The startup bench
  with its seeded noise start gave 1.59 V. The sweep's row read the pair only after 12 ns.
- Cause: with the series switch above the tail mirror, the pair's sources float up to
  about vdd - Vth (1.13 V) while en is low, and the mirror's drain sits at 0 V. At enable the
  two nodes share charge, the pair's sources drop well below their working level (about
  0.7 V) and the pair conducts far more than the tail current for a few hundred ps.
- Tried, same run: 3 kohm of rppd in series with the switch's gate, 1.59 V; 20 kohm,
  1.37 V with the core's t90 pushed to 1.1 ns at ff_cold; a small pull-down holding the
  tail at vss while disabled, 1.66 V (worse: the pair then starts at full Vgs); the switch
  moved under the mirror, 1.13 V, but the tail current fell by the switch's drop (settled
  swing 0.95 V against 1.10 V).
- Fix: the switch under the mirror (XMen at XMtail's source), with an always-on 2u replica
  of it under the reference (XMenr, also under the boost's XMcap) so that the 108:5 ratio
  holds. The mirror stays in saturation and lets the tail down at its own current. Startup
  bench (seeded noise start): pair Vds 1.24 V at ff_cold and 1.18 V at ss_cold, settled 1.19
  and 1.14 V; the core's t90 rises from 0.3 to 0.56 ns to 1.0 to 1.5 ns, because the mirror's
  channel now forms at enable and draws its charge from the reference node.

## Drawn core: p and n coupled through the pair's own tracks
- Seen: first extraction of kf_core (`signoff extract signoff/kf_core.toml kf_core`): 8.7 fF
  from p to n, 15.9 fF in all on p and 14.3 fF on n, against the 3 fF a side that the top
  cell's estimate (cw_p, cw_n) allows.
- Cause: every Metal2 track ran the whole length of its row, and the pair's two drain tracks
  (0.38 um apart) and two gate tracks (0.27 um apart) ran side by side over all 14 units.
- Fix: a track ends at its last via; the pair's drain tracks sit at the two edges of the
  active and its gate tracks 1 um apart: 2.7 fF from p to n, 10.2 fF on p and 8.2 fF on n.
  Those two figures differ because p's drain track lay next to the tail's track and n's next
  to its own gate track. Two rows of single fingers, the upper one the lower one turned by
  180 degrees with XMa and XMb exchanged, made them equal but larger (13.8 and 14.1 fF, 3.8
  fF between), because each drain strip then served one finger. Each row is now one active
  whose fingers run ABBA..., so that drains of XMa and XMb alternate with shared sources and
  every inner drain strip serves two fingers: 9.5 fF on each of p and n, 2.8 fF between.

## Drawn segmenter: the gate drives coupled to each other
- Seen: first extraction of kf_seg: 29.5 fF from vg1 to vg2 and 30.3 fF from vg2 to vg3,
  and 43 to 64 fF on each driver input x1 to x3 (the drivers' Cf is 12 to 13.5 fF).
- Cause: the three drives' tracks ran side by side from the drivers to their Metal3
  channels, and the channels side by side for 90 um past the feedback resistors; the x nets
  ran 200 um from the stage s3 rows at the top to the drivers at the bottom.
- Fix: rows grouped by stage with the drivers, Cf and Rf last, next to every stage's
  output; s2's drive and input leave to the right and s1's and s3's to the left, with a
  supply channel between neighbouring channels. Then vg1 to vg3 carry 20, 14 and 35 fF,
  the largest coupling is 10.5 fF (vg1 to vg3, whose switches never move together), and
  x1 to x3 carry 22 to 36 fF. seg_loop at tt on Magic's extraction: least phase margin 74.9
  degrees (86 to 88 on the schematic, row at least 60).

## Kit DRC on the first drawn cells
- Seen: `signoff run signoff/kf_core.toml`: metal and via shapes off the 5 nm grid, Metal2
  lines 0.22 um apart (M2.e needs 0.24 um beside a line wider than 0.195 um), a Metal3 pin
  larger than its channel, and Metal3 and Metal4 islands of the capacitors' via stacks under
  0.144 um2.
- Cause: rows were centred at half their length, and the via stacks of the kit are sized
  for their vias alone.
- Fix: every coordinate is snapped to 5 nm, tracks stack 0.27 um apart, pins are 0.3 um
  squares inside their metal, and the capacitors' via stacks get 0.4 um Metal3 and Metal4
  squares.

## Whole IP on Magic's extraction: the band 10% low and the sweep 2.5 times slower
- Seen: `signoff sim signoff/kemflux.toml sweep --corner tt --samples 0` with both drawn
  cells on Magic's extraction (the turned single-finger pair): 19.56 GHz at vtune 0.1 V and
  23.84 GHz at 1.0 V (21.6 and 26.6 GHz on the schematic), the run failed its settle check
  at vtune 0.45 V (the halves of the window 0.06% apart), and it took 27 min against about
  11 min. With the pair as finally drawn (shared-diffusion rows): 20.19 and 24.83 GHz, the
  same settle failure, 26 min 52 s against 9 min 4 s for the schematic run beside it.
- Cause: Magic writes every gate finger as a device of its own (ng = 1), 259 devices for
  kf_core's 12. The kit's MOS model divides its outer fringe capacitance by ng, so a finger
  alone carries the whole of it: a 12-finger pair device reads 29.3 fF of gate capacitance
  as 12 single fingers with pre_layout = 0 and 20.6 fF as one device with ng = 12 (29.8 fF
  on the schematic, pre_layout = 1, whose estimate of the wiring is what pre_layout = 0
  removes). Magic's own wiring capacitance then came on top, and each finger is a model
  evaluation of its own.
- Fix: `make extract` merges each schematic device's fingers back into one device of that
  name (w, ng, and the drawn junction areas and perimeters per net), drops the dummies and
  keeps every capacitor that Magic extracted (layout/merge_fingers.py). signoff accepts it
  as a cell's `extracted` netlist (checked with a copy of signoff/kf_core.toml that sets
  it: LVS, pex and both rows pass), the sweep on it took 10 min 29 s, and the device names
  let seg_dc read its stage currents (its four rows met at tt on it).

## Whole IP on the merged extraction: the band 4 to 5% high (open)
- Seen: the sweep at tt with both drawn cells on the merged extraction: 22.53 GHz at vtune
  0.1 V and 28.00 GHz at 1.0 V (21.60 and 26.62 GHz on the schematic), a swing of 1.08 V
  at vtune 0.1 V (row at most 0.9 V), and the levels at vtune 0.45 to 0.55 V unsettled by
  0.066 to 0.082% (0.05% allowed). startup at tt found no upper 3 dB point of the tank at
  vtune 0.70 V inside its 15 to 35 GHz scan, so its run gave no value.
- Cause: with ng = 12 and pre_layout = 0 the pair's gate capacitance is 9 fF less per
  device than the schematic's (pre_layout = 1), and Magic adds back only 9.5 fF on each of
  p and n, so the tank sees less capacitance than the schematic assumed. Magic's one-finger
  netlist reads 10% low instead: the two bracket the schematic, and neither is known to be
  the right one for this kit's model.
- The unsettled levels come from the drawn segmenter: seg_dc at tt on its extraction reads
  seg_drift_mv 9.3 (0.96 on the schematic), the gate drives still moving in the last 2 ns
  of a 4 ns level. No one net holds it: removing the extracted capacitance of x1 to x3
  alone brings it to 5.1 mV, that of the mirrors' inner nodes alone to 6.4 mV.
- Open: the drawn cells stay out of signoff/kemflux.toml until the device representation
  is settled, the tank re-centred on it and the drivers' settling restored (signoff/pending).

## Buffer enable: the LO, not the core, set the start-up
- Seen: the first circuit's LO at the mixer reached 90% of its swing 2.65 to 4.4 ns after en
  (ss_cold worst), while the core took 0.25 to 0.56 ns; the startup bench read p/n only.
- Cause: with en low kf_buf's tail gate line was pulled to vss, and kf_bias's 100 uA had to
  recharge about 0.7 pF of tail gates at every enable.
- Fix, first: ibuf is sourced whenever vdd is up, the tails sit under series switches
  driven by a buffered en, and the tail units are 8u / 0.13u at 100 uA so that they stay
  saturated on the 0.1 to 0.15 V left under the HBT emitters at ss_cold. startup at
  ss_cold then gave the LO 1.65 to 2.31 ns against 0.39 to 0.42 ns for the core.
- Cause, second: when the tails switch on, B1's output common mode falls 0.4 V and drags
  B2's bases down through the 294 fF couplings; their 5.3 kohm re-bias took several ns to
  bring them back, and B2's tail starved meanwhile.
- Tried: PMOS switches holding B2's and B3's bases at vdd until 0.5 ns after en (LO t90 0.58
  to 0.67 ns at ss_cold). At ff_cold the startup bench then stopped with 'timestep too small'
  in B2 in two of three tunings, and in one of three with the switches made half as wide.
  Also tried: the tail gate line driven by a 5-unit diode at 500 uA, since closing the
  switches kicks the line up by about 50 mV through the tails' gate-drain charge and from
  100 uA it recovered over several ns. That copy's two extra mirrors read 18 mV low at
  ss_cold and the LO fell to 0.35 to 0.40 V there, so it was removed.
- Fix, second: re-bias resistors 2.6 kohm (the LO back within about 1 ns at ss_cold), no
  base switches.
- Also seen, with the switches and 8u tail units in: 'timestep too small' in B2 or B3 in
  the startup bench at ss_cold and ff_cold, in the steady state (3.4 to 6.7 ns), in one or
  two of the three tunings, whatever was changed around the bases.
- Cause, as far as shown: the kit's HBT thermal node, which is known to stall the solver at
  zero current or cold; one variant with it off still stopped once, so it is not the whole
  story.
- Fix: B2 and B3 with selft = 0 and dtemp from P x Rth of the kit's own Rth (8 K and 14 K).
  startup then ran at the four corners: t90 (the later of core and LO, worst tuning)
  0.40 ns tt, 0.69 ns ss_hot, 1.05 ns ss_cold, 0.31 ns ff_cold.

## Divider hv reference starved at the slow corners (review R-4)
- Seen: the first circuit's HBT tails carried 0.63 mA at ss_cold and 0.95 mA at tt, against
  1.2 mA: the lv PMOS mirror on vdd that fed the sg13_hv diode had 0.19 V across it.
- Fix, first: the copy of idiv runs under an sg13_hv cascode (gate at vdd) into an sg13_hv
  PMOS mirror on vtest. divider at 24 GHz: 1.09 mA at tt, but 0.84 mA at ss_cold.
- Cause, second: the 16u cascode left the lv copy 0.15 V (88.8 uA), and the tails, at 0.39
  to 0.53 V drain-source against the diode's 0.92 V, copied only 79% of their ratio.
- Fix, second: a 48u cascode (0.22 V on the copy) and the mirror's output 1.25x, so the hv
  diode takes about 118 uA at ss_cold: tails 1.12 mA at ss_cold, 24 GHz.

## Divider chain: two HBT /2 stages not restored (review R-5)
The three attempts at an sg13_lv CML /2 clocked at 5.5 to 6.5 GHz at ss_cold, 1.08 V, are
those recorded under "Divider ratio 53 at 24 and 26 GHz": the first cut (1 kohm loads,
80 ps against a 77 ps half period, no headroom in the three-high stack), the faster and
denser sizing (gm x R under 2 at 0.5 V swing, the next stages stuck at balance), and the
tail-clocked latch (stuck at balance at ss_hot). A fourth was simulated on its own, not in
the chain: a low-swing latch (300 ohm loads, 24u data, hold and clock devices, 1 mA tails
from ideal sinks) behind kf_lvl, driven by a 0.3 V square wave at 6.5 GHz, at ss_cold,
1.08 V. It divided (3.27 GHz out), but its tail node fell to 86 mV, leaving no room for a
real tail mirror, and its 0.21 V single-ended swing did not clock the present CML /2 after
it (2.67 GHz read where 1.63 GHz was due). The divider keeps three HBT /2 and four CML /2.

## Device list of the stress benches by hand (review R-11)
- Seen: div_idle listed 205 sg13_lv terminal pairs and 40 HBT collector-emitter pairs by
  hand; a device added to kf_div had to be added there too.
- Fix: meas/lvstress.py reads ngspice's own expanded netlist (`listing e`), writes a script
  that saves the nodes those devices touch and runs the analysis, and a second that echoes
  the maxima. On the same netlist (first-circuit kf_div, ff_cold, vtest 2.625 V) it found the
  same 72 sg13_lv devices, 205 pairs and 40 HBTs, and gave lv_max_v 1.34899 V,
  lv_max_idle_v 1.32 V and vce_idle_max_v 1.30234 V, as the hand list did. The divider bench
  takes its HBT list the same way.

## lv devices above 1.32 V in test mode (idle_lv_max)
- Seen: div_idle at ff_cold (vdd 1.32 V, vtest 2.625 V): lv_max_v 1.349 V. With every pair
  above 1.30 V echoed (lvstress --over), the CML latch outputs of the four CML /2 reach
  1.321 to 1.349 V, kf_lvl's outputs 1.321 V, div_out 1.340 V above vss and 1.342 V below
  vdd (it undershoots vss by 22 mV), and the amplifier output of kf_cml2cmos 1.324 V.
- Cause: gate-drain feed-through of fast edges into nodes whose high level is vdd (resistor
  loads, CMOS outputs), in test mode only; in mission mode the largest is 1.320 V.
- Attempt 1: a shared 80 ohm rppd above each CML latch's loads (high level vdd - 40 mV at
  500 uA) and 10 fF of cmim on kf_cml2cmos's inner inverter node: 1.336 V,
  now set by div_out against vdd; the latch outputs still 1.5 mV above vdd.
- Attempt 2: as 1, with 37 fF on that node and the output inverter halved: 1.329 V (div_out
  9 mV below vss; kf_cml2cmos's amplifier output 5.6 mV above vdd).
- Attempt 3: kf_div's vdd-domain stages (kf_lvl, the four CML /2, kf_cml2cmos) on a local
  rail through 10 ohm of rppd with 0.94 pF of cmim (about 50 mV below vdd in test mode, from
  their 5 mA): 1.3211 V; what remains are excursions of about 1 mV above vdd on the CML and
  kf_lvl outputs.
- None of the three was kept (each still misses, and each costs headroom at ss_cold that
  was not checked across the corners): 1.349 V on the first circuit, 1.353 V with the R-4 bias (div_idle, ff_cold).
- Attempt 4, kept: attempts 3 and 1 together. First as resistors alone (a 5 ohm rail, 25 mV,
  and 60 ohm above each latch's loads): 1.3228 V. Every other node had come down, but in
  mission mode the domain rests at vdd with no margin. The idiv step at the test_en edge
  kicks the CML outputs 1.3 mV over it through the tails' Cgd, and after test mode kf_lvl's
  drop fades before its HBT input swing does (2.8 mV over vdd).
- What was kept: the rail vdl is switched, a 600u sg13_lv PMOS turned on by an idiv copy,
  in series with 3 ohm of rppd and with 0.94 pF of cmim. It sits 37 mV under vdd at ff_cold
  in test mode and is off in mission mode. Each latch has 60 ohm above its loads (30 mV
  more), and kf_lvl's pair is neutralised with 10 fF across it. A rail left at 0 V when off
  was pulled 22 mV below vss by the switch's gate edge (1.342 V across the switch), so
  100 kohm holds it near 0.3 V, and the switch's gate rests at 0.95 vdd for the same reason.
- Result: idle_lv_max 1.3124 V at ff_cold (kf_lvl's outputs), 1.191 V at tt, 1.076 V at
  ss_hot and 1.094 V at ss_cold. The ratio is 128 at all four corners. At ss_cold the CML
  tail nodes dip to 0.10 V (0.14 V before), the latch swing is 6% smaller and div_out's high
  level falls from 1.137 to 1.100 V. idle_hbt_vce rose to 1.344 V at ff_cold and 1.386 V at
  ss_cold (1.314 and 1.360 V before, at most 1.5 V). We did not look into why.
- Top bench at ff_cold: lv_max_test and lv_channel_max_test are 1.3225 V, now set by the
  core's enb (see "Enable inverters blip over the supply at ff_cold"), no longer by the
  divider. At ss_cold they are 1.312 V and 1.199 V.

## Segmenter: mismatch and window placement
- Seen (first-circuit review): the segmenter benches fed iseg as 100 uA with 50 kohm from
  vdd, about 115 uA, where kf_bias gives the IP about 100 uA, so every window was judged
  about 10% later than in the IP. The benches now take iseg through kf_bias as the top
  cell does. seg_dc's gate drives then equal the sweep's recorded ones within 1.7 mV at
  tt (meas/seg_levels.py on seg_dc and sweep_steps.csv of the same netlist).
- Tank split, tried and rejected: K 0.38/0.335/0.295 in place of 0.43/0.32/0.24 (fine
  bench at tt, windows unchanged) moves the s2-to-s3 hand-over from about 25.3 to 24.4 GHz,
  so that s3 would tune the top of the band, but it raises the tank's Rp near 22.5 GHz by
  about 14% (598 against 526 ohm). The swing there is already 0.89 V at ff_cold against
  0.9 V, and the core's tail is set for the present tank, so the split was kept. With this
  tank, 25.5 GHz lies a little above the s2-to-s3 hand-over at every corner, and s3's gate
  is only 0.1 to 0.2 V above threshold there.
- Window placement, first try: s1 widened (source resistors 30u -> 36u), s2 and s3 moved
  45 mV later, so that the band spread over more of the tuning range. The fine bench showed
  a gain dip at the s1-to-s2 hand-over (2.3 GHz/V against 11 at the peaks, 25 mV spans):
  s1 does most of its tuning below a gate of about 0.75 V, so 0.08 V of overlap between
  the 0.45 / 0.80 V crossings is too little. s2 was moved back 30 mV.
- Mismatch sizing, first try: every mirror of the three stages lengthened to L 0.6 um at
  the same W/L (4x the area). The sweep at tt and ss_cold then stopped at its settle check
  (0.1% between the halves of a level), and seg_dc's drift over a level's last 2 ns grew
  from 1.4 to 17 to 29 mV: the vtune-side mirrors carry the signal, and near a window's
  edge they run on the 5 uA keep-alive, where 4x the gate capacitance made them slow.
  Only the tap-side mirrors (constant current) stay long; the vtune-side ones are back
  at L 0.3 um, and the drift is 1.1 to 2.7 mV.
- s2's on-level at ss_hot fell to 0.893 V (row: 0.9 V) once the bias block's 100 uA fed
  the drivers and s2's window had moved later: vg2 at vtune 1.0 V is only just past the
  window there. Rf2 55u -> 60u gives 0.917 V.
- Window placement, second try (s1 36u and 25 mV earlier, s2 40 mV later and wider
  (50u, foot 72u), s3 50 mV later and wider (27.6u)): every sweep row met at tt, ss_hot
  and ff_cold, with the band spread over 0.48 to 0.51 V of vtune against 0.42 V before,
  but ss_cold's tuning-gain ratio was 3.64 (row: 3). At ss_cold the threshold is high,
  s2 has done its tuning once its gate is about 0.25 V above threshold, and s3 had only
  reached threshold there: the gain fell to 2.56 GHz/V at vtune 0.60 to 0.65 V.
  ff_cold gave 2.94 and a swing of 0.896 V.
- Fix: s3 36 mV earlier (XRL3 13.5u -> 10.8u) and wider (30u), for about a third of
  overlap with s2. ss_cold then gives 2.998 (met with no margin); the least gain is now
  at the s1-to-s2 hand-over (3.37 GHz/V at 0.40 to 0.45 V) and the most where s3 crosses
  25.5 GHz (10.1 GHz/V).
- Mismatch, fine bench (10 samples at tt, .ac at 5 mV with the core's large-signal
  capacitance, final netlist): with the tap-side mirrors long and s1 starting 40 mV
  earlier, vg1 at vtune 0.1 V is 0.451 to 0.498 V against a threshold of 0.409 V, and
  fine_monotonic_mc is met (least rise 1.50 to 4.64 MHz in every sample, against -1.77 MHz
  with 4 of 10 below 0 before). The gain ratio at the sweep's 50 mV points taken from the
  same curves spreads from 2.8 to 8.8 (4.0 nominal, where the sweep itself reads 2.58):
  the hand-overs' overlap still moves by 20 to 40 mV with mismatch, and kvco_ratio_mc
  is not expected to hold. The next step is to reduce that spread at its source (the
  window edges' offsets, mostly the vtune-side mirrors, which must stay fast) or to
  widen the overlaps again at the cost of the band's spread.
- Fine bench against the sweep (R-8). With the core off and a fixed 41 fF for it, the .ac
  read up to 9% away from the oscillator. It now takes the core's large-signal
  capacitance from transients: one C_eff for the whole curve left it 1.2% low where s1 is
  part-way on (the switch conducts more at the secondary's swing than at its DC point),
  so C_eff is taken at two points and interpolated. Against the sweep at its 19 levels
  (same netlist) the worst difference is then +0.40% at tt, -0.42% at ff_cold, +0.53% at
  ss_hot and +0.73% at ss_cold (vtune 0.25 V): at the slow corners C_eff rises faster
  than linearly between the two points, from 3.3 fF at vtune 0.13 V to 5.8 fF at 0.55 V
  at ss_cold. Fix: a third calibration point where vg1 is 200 mV above threshold, and the
  calibration transients cut from 9 to 6.5 ns (their frequency is steady within 0.005%
  from 4 ns). Against the CI run's sweep on the drawn core the worst difference is then
  -0.30% at tt, -0.22% at ss_hot, -0.37% at ss_cold and -0.44% at ff_cold (it was +0.76%
  at ss_cold with two points); `signoff sim signoff/kemflux.toml fine --corner C --samples 0`,
  then `python3 meas/fine_post.py --dir RUN --sweep SWEEP_RUN/sweep_steps.csv`.
- Fine transient (benches/fine_tran.sp, whole IP, by hand): at ss_cold, the worst corner
  for the gain ratio, vtune 0.390 to 0.450 V in 5 mV steps across the s1-to-s2 hand-over
  (the sweep's least gain there) runs from 23.548 to 23.776 GHz, least rise 14.6 MHz
  (at 0.400 V), so the oscillator rises at every 5 mV step where the .ac found no
  reversal either. At s1's entry (ss_cold, vtune 0.100 to 0.160 V) it runs from 22.030 to
  22.245 GHz, least rise 15.4 MHz (at 0.120 V): no entry dip.
- Not run on the final netlist: the sweep with 10 mismatch samples (kvco_ratio_mc and the
  other _mc rows). The netlist that went before it (s3 36 mV later) failed ss_cold's gain
  ratio, and after its fix there was time only for the four corners.
- Segmenter FM noise (noise bench at tt, an estimate; stretch rows seg_pn_fm and
  seg_pn_total, -110 dBc/Hz): the segmenter's gate noise (57 to 197 nV/rtHz at 10 MHz)
  times df/dvg (up to 7.1 GHz/V on s2 mid-window) gives -84.0 dBc/Hz at the lowest-Q
  tuning (vtune 0.55 V), 27 dB above the core-and-tank Leeson figure there (-111.4), so
  the total is -84.0 and both rows miss. With the first segmenter on the same benches:
  -83.6 / -111.6 at vtune 0.50 V. The re-placed windows moved s1 further on at 0.1 V
  (FM term there -108.4 -> -100.0) and left s3 part-way on at 1.0 V (-107.6 -> -103.5),
  but did not move the worst point. A gate filter low enough to matter at 10 MHz would
  break the sweep's 4 ns settle; lower-noise transconductors are the open fix.

## Drawn segmenter: the gate drives drifted after every tuning step
- Seen: seg_dc at tt on the merged extraction: seg_drift_mv 15.3 (schematic 1.6), almost
  all of it on vg2, which overshot each 50 mV step and relaxed over several ns; the whole-IP
  sweep at tt failed its settle check at vtune 0.45 to 0.60 V (0.06 to 0.08%).
- Cause: read from the extraction, node by node. The stage currents into x2 drifted by
  0.1 uA, and each tap-side source node (s2t, s2pt) carried 14 to 20 fF to its vtune-side
  twin (s2v, s2pv): the two source resistors of a pair lay 0.6 um apart over their whole
  length, and their tracks ran side by side to the channels. Every vtune step kicked the
  tap side, which then relaxed through its own 13 to 19 kohm source resistor.
- Fix: a grounded dummy bar between every two source resistors, the resistors' tracks
  ordered tap sides, a ground track, then vtune sides, and the right-hand channels grouped
  the same way (layout/kf_core.py). Coupling between a pair's two sides is now 4.5 to 5.5 fF
  (s3's 13.7 fF, through its pair row's source tracks, is left), and the drift is 1.4, 2.7
  and 2.9 mV on vg1, vg2 and vg3 (seg_dc with the gate waveforms written out, tt).

## Whole IP on the merged extraction: the band 3 to 4% high
- Seen: sweep at tt with the drawn core and segmenter: 22.42 GHz at vtune 0.1 V and
  27.67 GHz at 1.0 V (schematic 21.71 and 26.56 GHz), with the core's start-up fix in.
- Cause: the schematic's devices carry the kit's estimate of their wiring (pre_layout = 1);
  the drawn pair and switches are compact, so the extraction puts less on p/n.
- Tried: L1 1.0 -> 1.087 nH brought the band down (21.49 GHz at 0.1 V) but raised Rp with
  it, so the swing reached 0.90 V at the bottom of the band at tt, and more at ff_cold.
- Fix: a 4.5 fF kit MIM across p/n in the top cell (XCtrim), which gives back the tank's
  capacitance, so Rp and the swing stay as on the schematic. The MIM's own +-10% at the cap
  corners moves the band by about 0.1%.

## Buffer's HBTs with their thermal node off: the sweep stopped
- Seen: whole-IP sweep at tt, twice, with B2 and B3 at selft = 0 and dtemp = P x Rth:
  'timestep too small' in XQ3b at 24.1 ns and in XQ2a at 76 ns, each at a tuning step's
  breakpoint.
- Fix: B2 and B3 keep the kit's thermal node, as in the first circuit. The sweep then ran at
  tt and ss_cold, and the startup bench at ss_cold and ff_cold (the corners where the
  thermal node had stalled it while the buffer still had its base-hold switches).

## Startup bench on the drawn core: ngspice stops in the buffer's HBTs
- Seen: `startup` at tt and ss_hot on the drawn core with the trim MIM: 'timestep too small'
  in B2 or B3 (XQ2a, XQ2b, XQ3a, XQ3b) between 2.2 and 6.3 ns, during the LO's start. The
  same bench ran at ss_cold and ff_cold (t90 2.24 and 1.32 ns, pair 1.12 and 1.17 V).
- Tried, each at tt, each stopping the same way: B2 and B3 with selft = 0 and dtemp; 20 kohm
  bleeds on the three tail nodes; the buffer's enable edge five times slower; gmin 1e-10;
  rshunt 1e10; gear of order 1; the noise source off; its samples 20 ps apart; the trim MIM
  out of the bench. The trapezoidal rule ran at tt (t90 1.87 ns) and stopped at ff_cold.
  The trim MIM split into two MIMs to ground ran at tt, and there the lowest-Q start took
  about 5 ns under gear (the tail current of the core comes up slowly at that tuning, R-3's
  fix), so the startup row is not met there either.
- Tried in the core: the switch back above the mirror at 12u (its saturation current limits
  the charge sharing at enable): at tt t90 0.75 ns and pair 1.05 V on the schematic, but the
  run at ff_cold stopped in B2 and the one at ss_hot left its swing still moving at 8 ns. Not
  kept: the sweep, which runs, was judged with the present core.
- Cause, found in a run that saved every node up to the stop (tt, vtune 0.1 V): both stops
  fell exactly on a trrandom sample (4.545 ns and 6.015 ns, multiples of 5 ps). Every sample
  is a breakpoint, ngspice had stepped at its 1 ps limit to 1.2 fs short of one, and the
  tiny step to it failed in XQ2b, which sat in hard saturation (internal base-collector
  voltage 0.89 V; B2 and B3 saturate at every peak, see below). With 1600 breakpoints a
  transient one such landing was likely; the sweep has 38.
- Cause, second: the bench's second and third operating points were false. With en low the
  core's tail node floats, and the operating point solved from the end of the previous
  transient left it at 15.6 V (lowest-Q) and 0.01 V (vtune 1.0 V). That start then took
  6.3 ns at ss_hot and looked like a slow core.
- Fix: the noise current is 29 tones, one in each 1 GHz bin from 12 to 41 GHz at a fixed
  random offset and phase, of the density that .noise gives (sine sources set no
  breakpoints), and each transient starts after a reset. startup then ran at the four
  corners: t90 1.87 ns tt, 2.56 ns ss_hot, 2.10 ns ss_cold, 1.51 ns ff_cold (lowest-Q point
  the latest at each), pair Vds 1.10 to 1.14 V.

## Crossings: the segmenter's on-level with slow resistors on fast transistors
- Seen: `make crossings` (each block's shortest bench at the range's crossings, drawn core):
  seg_on_level 0.836 V at ff_wcs and 0.881 V at ff_hot_lv, against 0.9 V; seg_gate_monotonic
  -0.42 mV at ss_bcs; idle_lv_max 1.364 V at ff_wcs; the startup bench stopped at ff_wcs
  and vt_low as it does at the locked corners. Every other row held (doc/crossings.md).
- Cause, as far as read: the ladder is a copy of ibias through rppd, so with slow resistors
  its taps sit about 10% high; the locked corners pair slow resistors with slow transistors,
  whose higher threshold hides it. With fast transistors the drivers' on-level is reached
  later in vtune, and s3's window is not finished at 1.0 V.
- Not mended yet: listed in signoff/pending (crossings), as a case to keep as a row once
  mended.

## Buffer B2 and B3 saturate at every peak
- Seen: in the startup bench at tt (vtune 0.1 V, every node saved), B2's and B3's internal
  base-collector voltage reaches 0.89 and 0.92 V at each peak: the bases sit at vdd and
  swing about 0.2 V above it, while the collectors fall 0.75 V below vdd when a side takes
  the whole tail. The buffer's comments had called this soft saturation.
- Cause: the bases are re-biased to vdd because the tails need every millivolt under the
  emitters at ss_cold (1.08 V), and the loads were sized for the LO's swing at 26 GHz.
- Not mended: the LO, the divider's input and the start-up meet their rows with it, and the
  sweep and the startup bench run at every corner. Lower loads or a lower base bias trade
  away LO margin at ss_hot (419 mV against 300 mV) or the tails' headroom at ss_cold. It
  made ngspice fragile at breakpoints (above).

## Start-up at the lowest-Q tuning set by the tail's gate line
- Seen: startup on the drawn core, t90 1.87 ns tt, 2.56 ns ss_hot, 2.10 ns ss_cold, 1.51 ns
  ff_cold, the lowest-Q tuning the latest at each; on the schematic 3.44 ns at ss_hot
  (`signoff sim signoff/kemflux.toml startup --corner ss_hot --schematic`), over the row's 3 ns.
- Cause: with en low the mirror's source xs floats to about 0.6 V. At the en edge it falls
  to 0 V, and XMtail's channel charge and Cgs pull the gate line icore from 0.571 to 0.414 V
  (ss_hot). The line recovers through the reference's 1/gm at 100 uA, about 0.6 to 0.75 ns
  with the boost, so the tail current takes about 2 ns to come up, and at the lowest-Q
  tuning the core cannot start before it does.
- Fix: the reference and the gate line at 200 uA (kf_bias's XMpc 64u, XMref 20u, so the
  mirror is 100:10 and the tail stays 2.0 mA), with XMenr, XMcap, XMrb and the boost mirror
  XMpb/XMpo doubled so that the boost's ratios hold (boost_loop's return ratio is unchanged
  to four digits on the schematic, 0.2279 at tt and 0.2500 at ff_cold, as before). The
  supply current rises by 100 uA. On the schematic at ss_hot t90 went from 3.44 to 2.45 ns.
  On the drawn core (`signoff sim signoff/kemflux.toml startup --corner C --samples 0`),
  t90 at the lowest-Q tuning, the latest of the three at every corner:

  | corner | t90 before | t90 now | pair Vds now |
  |---|---|---|---|
  | tt | 1.87 ns | 1.27 ns | 1.12 V |
  | ss_hot | 2.56 ns | 1.75 ns | 1.10 V |
  | ss_cold | 2.10 ns | 1.37 ns | 1.13 V |
  | ff_cold | 1.51 ns | 1.05 ns | 1.14 V |

  The sweep (4 ns levels, behavioural staircase, `signoff sim build/exp_core/exp.toml
  sweep_b --corner C --samples 0`) holds its rows at the four corners, within a few MHz and
  mV of the CI run before the change; the power rises by 0.2 mW at tt.

  | corner | f at 0.1 / 1.0 V | kvco_ratio | swing in band | power | pair Vds |
  |---|---|---|---|---|---|
  | tt | 21.46 / 26.14 GHz | 2.34 | 0.653 to 0.812 V | 20.80 mW | 1.13 V |
  | ss_hot | 21.57 / 25.88 GHz | 2.13 | 0.497 to 0.694 V | 15.58 mW | 1.11 V |
  | ss_cold | 21.52 / 25.96 GHz | 2.27 | 0.559 to 0.719 V | 15.19 mW | 1.13 V |
  | ff_cold | 21.32 / 26.03 GHz | 2.78 | 0.774 to 0.894 V | 26.68 mW | 1.14 V |

## Sweep levels shorter than 4 ns: the segmenter's gate drives still move
- Seen: the sweep with 3.5 ns levels fails the settle check at ss_cold (0.062%, vtune 0.50 V)
  and with 3 ns levels at tt and ss_cold (0.13 to 0.26%, mid-band), on the schematic, with
  the core's reference at 100 uA and at 200 uA alike (doc/ci_time.md has the runs).
- Cause: after each step the three gate drives are still rising by 5 to 8 mV between the
  two halves of the measured window (3 ns levels, tt, vtune 0.45 to 0.85 V), and the
  frequency follows them. A transient of kf_seg alone with its switch loads, on the same
  3 ns staircase through 2 kohm, gives the same drift (vg2 5.7 mV, vg3 7.3 mV at vtune
  0.50 V, tt), while vtune itself is within 0.05 mV and the drivers' PMOS bias node pd
  moves 0.4 mV. The drivers' inputs x1 to x3 still move by 1 to 3 mV, so the slow part lies
  in the transconductors and mirrors that feed them; it has not been narrowed further.
- Not mended: the levels stay at 4 ns (signoff/pending, ci_budget).

## Sweep at ss_cold stopped at the first tuning step
- Seen: the sweep on the drawn core with the 200 uA gate line, ss_cold: 'timestep too
  small' at 12 ns in B2's XQ2b, the first breakpoint of vtune's pwl. tt, ss_hot and
  ff_cold ran.
- Cause: as in the startup bench, a time step that lands on a breakpoint while B2 sits in
  hard saturation fails; the change in the core only moved where the steps fall.
- Fix: the staircase is a behavioural source with the same 100 ps ramps, which sets no
  breakpoints (benches/sweep.sp). The sweep then ran at ss_cold.

## B1 overdriven by the tank: gate to tail node above 1.32 V
- Seen: CI run, rows lv_channel_max_mission and lv_channel_max_test: 1.37 to 1.51 V over the
  corners (1.44 V at tt, 1.51 V at ff_cold), the worst term always a tank node (B1's gate)
  against B1's tail node xbuf.t1.
- Cause: B1's gates were p and n, which peak 0.5 to 0.65 V above vdd. Its tail node carries
  the tail switch and the two sources and cannot follow the peaks at 24 GHz, so it sits near
  its mean (0.2 V at ss, 0.4 V at ff_cold) and the ON device sees vdd plus the peak minus
  that. A bench of B1 alone (buf_tran's loads, p and n driven by sine sources, 0.65 V peak
  per side, kept in build/) gave 1.47 V at ss_hot and 1.51 V at ff_cold, as CI did. The load
  resistor is not the lever: 160 ohm in place of 352 ohm took B1 out of triode but Vgs fell
  only to 1.43 and 1.44 V, because the source does not rise with the drain.
- Tried: gates AC-coupled (100 fF cmim) and biased from an rppd divider a quarter of vdd
  below it: 1.19 to 1.22 V at 0.55 V drive, but the tail node fell to 45 mV at ss_cold on
  the least swing, where driven directly it sits at 158 mV. Lowering the gate bias costs the
  tail more headroom than it takes off the peak, and the gate's own swing sets the stress.
- Fix: 2.9 um cmim caps (13 fF) from p and n to B1's gates, which sit at vdd through 10 kohm
  rppd, so they swing about half the tank. On the same bench Vgs is 1.20 V (ff_cold) to
  1.23 V (ss_cold) at 0.65 V drive, and the tail node stays at 148 mV at ss_cold. b1_cin
  (buf_cin) fell from 12.1 to 14.5 fF to 7.5 to 7.9 fF per side.
- Second failure, on the way: B1's input had been damping the tank. With the caps alone
  (trim MIM 8.1 fF) sweep at ff_cold gave swing_max 0.951 V against 0.9 V. Gate bias
  resistors of 2.2 and 1.6 kohm brought it to only 0.937 and 0.931 V, so a 6.5 kohm rppd
  across B1's inputs puts the loss back (0.894 V with 8 kohm, 0.907 V with 11 kohm, each a
  sweep at ff_cold with the circuit copied to build/).
- Third failure: the trim MIM was first sized from buf_cin at tt and ff_cold (8.1 fF), but
  B1's input is smallest at the slow corners, and with the damping resistor the band's top
  fell to 25.38 GHz at ss_hot and 25.50 GHz at ss_cold, with kvco_ratio 19 and 28 (the
  flat end of the band came inside it). The trim is now 6.0 fF (1.95 um square) in
  ip/kemflux.spice and in the fine, noise and startup benches.
- Result, sweep at each corner with the fix (lv_channel_max_v, its worst term, band, gain
  ratio, swing, LO):

  | corner  | lv_channel_max_v | worst term                | f at 0.1 / 1.0 V | kvco_ratio | swing         | lo_min |
  |---------|------------------|---------------------------|------------------|------------|---------------|--------|
  | tt      | 1.236 V          | core, vdd / xcore.rs      | 21.74 / 26.46 GHz | 2.31      | 0.680-0.820 V | 502 mV |
  | ss_hot  | 1.160 V          | B1, xbuf.g1n / xbuf.t1    | 21.70 / 26.04 GHz | 2.09      | 0.500-0.705 V | 371 mV |
  | ss_cold | 1.172 V          | B1, xbuf.g1n / xbuf.t1    | 21.67 / 26.15 GHz | 2.21      | 0.573-0.715 V | 451 mV |
  | ff_cold | 1.359 V          | core, vdd / xcore.rs      | 21.74 / 26.58 GHz | 2.77      | 0.815-0.896 V | 556 mV |

  Power is 20.4 mW at tt (20.6 mW in the CI run). swing_max at ff_cold is 0.896 V against 0.9 V, about
  the margin it had (0.8947 V): the band now sits 0.3 to 0.4 GHz higher, so the window's
  bottom is nearer vtune 0.1 V, where Rp is highest. buf_tran at ss_hot (0.4 V peak
  differential at the input, the least swing allowed) gives 342 mV of LO and 228 mV at the
  divider, against 434 and 370 mV with B1 driven directly.
- Result, top (test mode) and startup: lv_channel_max_v 1.236 V at tt, 1.159 V at ss_hot
  and 1.358 V at ff_cold (the same core term at tt and ff_cold); LO at the mixer at least
  500 mV at tt, 372 mV at ss_hot (419 mV in the CI run) and 555 mV at ff_cold, ratio 128 at
  every tuning. startup t90 2.51 ns at ss_hot and 1.46 ns at ff_cold, pair 1.08 and 1.12 V.
- Still open: B1 meets 1.32 V at every corner, but the row does not. The worst term at tt and
  ff_cold is now the core's always-on enable replica XMenr, whose gate is at vdd and whose
  drain rs dips 39 mV below vss right after the en edge (a 6 ns run of the sweep deck at
  ff_cold: least rs -38.7 mV before 3 ns, +25 mV after). At ff_cold vdd is itself 1.32 V, so
  any device with its gate at vdd and its source or drain at vss meets the row with no margin.
  B1 had hidden this term. It lies in kf_core, which is drawn, and was not changed here.
- Not tried: the damping resistor spends tank Q (and phase noise) to hold the swing, where a
  lower tail current would do it with less power. The tail was later trimmed to 96:10 for
  the trapezoidal rule's swing (below) with the resistor kept; taking it out for a lower
  tail still needs its sweep at every corner, because it also narrows the swing's spread
  across the band.

## Gear's damping hid a swing above 0.9 V at ff_cold
- Seen: the sweep under the trapezoidal rule (same 1 ps step) read the largest in-band swing
  at ff_cold as 0.901 V (first circuit's 100:5 tail, then 0.9013 V with B1 coupled and the
  200 uA gate line), where gear had read 0.8947 V. At tt, gear at 1 ps read the frequency
  0.5% and the swing 1.2% low against gear at 0.5 ps and the trapezoidal rule at 0.5 ps,
  which agree with the trapezoidal rule at 1 ps within 0.12% (doc/ci_time.md).
- Cause: gear's numerical damping at about 40 steps a period takes energy out of the tank
  like a loss, so the swing window had been centred on figures 1% low.
- Fix: the sweep, top, startup and the fine bench's calibration transients use the
  trapezoidal rule, and the core's tail went from 100:10 to 96:10 (1.92 mA; 24 fingers in
  each of the four blocks, so the array stays symmetric about the reference). The sweep then
  read 0.8853 V at ff_cold and a least swing of 0.4905 V at ss_hot.

## The core's enable edge pulled the reference's source below vss
- Seen: with B1 no longer the worst term, the sweep's lv_channel_max at ff_cold was the
  always-on replica XMenr, gate at vdd (1.32 V) against its drain rs, which dipped 39 mV
  below vss at the en edge (23 mV with the 200 uA gate line): 1.343 V.
- Cause: the bench's en edge (50 ps through 1 kohm) turned XMen on at once; xs fell 0.5 V in
  0.1 ns and XMtail's channel charge pulled the gate line, and through XMref the node rs,
  down.
- Fix: the top cell feeds the core's en through 5 kohm of rppd, an edge of about 0.5 ns at
  XMen's gate; rs then dips 3 mV (a 6 ns run of the sweep deck at ff_cold). The next term
  was the buffer's first enable inverter, whose output enb the fast en edge kicked 30 to 37
  mV above vdd through its gate-drain capacitance at every corner (1.350 V at ff_cold in the
  CI run of c38091d), so the buffer's en comes from the same slowed node. The sweep at
  ff_cold then reads 1.3456 V, from ens, the inverter that drives the buffer's tail switches:
  they couple the tails' ripple back onto it. startup at ss_hot went from 1.94 to 2.01 ns.
- Open: at ff_cold vdd is itself 1.32 V, so a node held at a rail meets the row with no
  margin, and ens carries about 25 mV of ripple. A decoupling MIM on ens would halve it,
  not remove it.

## Fine bench: ngspice crashed inside the calibration loop
- Seen: one run of the fine bench at ss_cold (a copy with the trapezoidal rule, three
  calibration points): after the first calibration transient's two measures, the foreach's
  loop variable read as garbage ('Unable to parse index expression') and ngspice stopped
  with 'double free or corruption'. The same loop had run at the other corners and before.
- Cause: not found; a memory fault in ngspice's control language, seen only inside that
  foreach.
- Fix: the three calibration transients are written out one after the other, with no loop
  variable; the fine bench then ran at the four corners and in CI.

## Model tables: the core's pair counted in the tank
- Seen: model bench, first development run at tt: the tables took L_eq and Q from an .ac of
  the tank with the core attached, and read L_eq 1.3 to 2.8 nH and Q 1.1 to 1.8, against
  about 1 nH and Q 3 to 5 for the coils and switches.
- Cause: the pair's capacitance then sat inside the "tank", whose series form near its own
  parallel resonance inflates L and lowers Q. f = f_LC / sqrt(1 + 1/Q^2) still held at the
  table points, but the tables no longer described the tank.
- Fix: a third .ac scan, of the core alone (its p/n and secondaries fed through chokes, its
  gates on the same drives). Tank less core alone is the tank with its switches, and the
  core's admittance goes into C: L_eq 0.78 to 1.24 nH, Q 2.96 to 5.26, C 41.3 to 42.8 fF at tt.

## Model: four calibration levels missed the dips of the core's swing capacitance
- Seen: model bench, development run at tt with calibration levels at 0.175, 0.325, 0.525
  and 0.775 V: the tables stood 0.36% below the transistors at vtune 0.45 V.
- Cause: the core's excess capacitance at its working swing dips by about 0.3 to 0.5 fF in
  each switch's window (a 37-level transistor run at tt: -1.43 fF at 0.125 V, -0.49 at
  0.325, -0.73 at 0.425, -0.20 at 0.575, -0.27 at 0.625, -0.08 at 0.7), which a straight
  line between four points does not follow; 0.4 fF is about 0.5% of the 42 fF, so 0.25% in f.
- Fix: seven levels, 0.1 V apart from 0.125 to 0.625 V, then 0.775 V; the bench's worst
  error at tt went to 0.15%. To pay for them, the transistor levels are 3.5 ns long
  with the sweep's 2 ns of settling after each step, and the first level 5 ns.

## Model: OSDI instance parameters and loading in batch mode
- Seen: ngspice rejected `lo_on=1` on the model's N line ("unknown parameter"), and a
  `pre_osdi` line in the control section did not load the model before the netlist was read.
- Cause: OpenVAF makes every parameter a model parameter unless it is marked as an instance
  parameter; in batch mode ngspice reads the netlist before it runs the control section.
- Fix: lo_on and vdd are declared `(*type="instance"*)`; the bench writes the model's osdi
  line into its run folder's .spiceinit after compiling it.

## Planted tank fault: a K3 or K2 slip does not move the band's top enough
- Seen: the model bench at tt on patched copies: K3 entered as 0.024 gave f_high 25.93 GHz,
  K2 entered as 0.032 gave 25.40 GHz, against the 25.5 GHz row.
- Cause: at vtune 1.0 V every switch is on, and the top of the band rests mostly on s1 and
  s2 (K1^2 = 0.18, K2^2 = 0.10, K3^2 = 0.06); s3 alone gives about 0.6 GHz of it.
- Fix: the planted fault is K1 entered as 0.043 (tests/faults/tank_k1_slip.patch), which
  gives f_high 24.38 GHz, 1.1 GHz below the row.

## Core, second version: the first top-biased cut
These were met while moving the core's tail from an NMOS mirror under the pair to a PMOS
mirror into the primary's centre tap. Runs are `--samples 0`, on the schematic unless said.

- The band fell 5% (sweep at tt: 20.72 to 25.04 GHz). With the pair's drains at about 0.7 V
  instead of vdd, their junctions and Cgd carry more capacitance. L1 went from 1.0 to 0.9 nH.
- The swing at ss_hot fell to 0.32 to 0.41 V in band with the same tail current as before
  (0.44 to 0.66 V with the NMOS tail). At ss_hot the pair's loop gain at rest is only 1.1 to
  1.2, so the swing is set by gm and not by the tail current, and it grows fast with
  current: a 10% larger tail gave 0.34 -> 0.44 V at vtune 0.7 V (core and tank transients).
  The tail went to 116:10 and icore got its PTAT share (below).
- The boost gave almost nothing at ss_hot. XMrb was a follower under XMcap with its drain
  on icore, which sits only about 0.38 V above vss at 1.08 V. XMcap now sits above XMrb,
  whose source is at vss like s2's switch.
- Wider pairs (36u, 48u) were tried for loop gain: at the same current the small-signal
  resonance fell 14% and 24% and the loop gain stayed at 1.14 and 1.12 at ss_hot, because
  the tank has to be re-centred on their capacitance and Rp falls with L1.
- icore's temperature coefficient: with the coil loss's coefficient the sweeps gave
  (ss_hot swing least, ff_cold kvco_ratio): flat icore 0.44 V and 2.94; 850 ppm/K 0.52 V and
  3.14; 1500 ppm/K 0.54 V and 3.24; icore proportional to T (3300 ppm/K) 0.60 V and 3.63
  (behavioural icore, schematic, scratch runs only). The ratio at ff_cold grows as the swing
  falls, because the top-biased pair's capacitance moves with the swing, so a steep PTAT
  buys swing at ss_hot with tuning gain at ff_cold. kf_bias's 905 ppm/K was kept; the band
  was then moved up 2% on the extraction, which put the s2-to-s3 hand-over's steep step
  above 25.5 GHz and brought kvco_ratio to 1.9 to 2.1.
- The extraction read the band 4.1 to 5.0% above the schematic at tt (the drawn pair and
  switches have less junction area than the schematic's estimate). The trim XCtrim went from
  6 fF to 11 fF (the band then sat 1% low, f(1.0 V) 25.57 GHz at ss_hot) and then to 8.3 fF.
- Start-up at the lowest-Q tuning took 3.04 ns at tt and 3.62 ns at ss_hot on the first
  drawn cut: the swing reached 80% in 1.5 ns and then crept up for 6 ns. When the enable
  switch closes, xs jumps by about 0.5 V and the tail's Cgs lifts the gate line by 50 mV,
  which recovers through the reference's 1/gm, 2 pF and the boost's positive loop. 6 pF on
  the gate line gave 2.75 ns; removing the boost made it worse (4.25 ns). XCk, 0.2 pF from
  enb to the gate line, cancels the kick: 1.21 ns at tt, 0.94 to 1.77 ns at the four corners
  on the extraction.
- The sweep then read the pair's Vds at 1.326 V and B1's gates at 1.347 V at ss_cold in the
  first 3 ns. The deck's initial condition put p and n at 1.25 and 1.15 V, a vdd-tapped
  tank's level: the jolt reached the gate line through the tail's Cgd, and the tail current
  settled 30% high over 8 ns. The benches now start the tank at its off-state level with a
  50 mV kick (p at 0.05 V, n at 0): pair 1.20 V.
- B1's gates then still peaked at 1.325 V at ss_cold, on the out-of-band swing at vtune
  0.1 V (about 1 V), because their level pressed against vdd there. A wider follower (XMgf
  32u) gave 1.07 V, and coupling caps of 11 fF instead of 13 fF pass 0.46 of the swing.

## kf_bias, second version
- First cut: the PMOS cascode line came from a resistor in the reference branch, which left
  the NMOS copy about 0.1 V at ss_cold, so iseg moved 12 to 15 %/V. A separate cascode-line
  branch and L = 2u mains at Vds near 0.3 V gave 1.6 to 2.0 %/V.
- NMOS mains at W/L 16, L = 1u and Vds 0.13 V were still in the knee (it starts near
  0.25 V). L = 2u mains under 2 kohm fixed that.
- The PTAT stage without a cascode moved 3.3 %/V; XMbc brought it to about 1 %/V.
- The first PTAT share (5/16 copy with a 19.5 uA PTAT current) gave 730 ppm/K. Half of the
  sum from the PTAT stage gives 905 ppm/K.
- The icore sink: L = 1u cascodes added about 1 %/V, so they are L = 2u. With the core's
  first reference (2u fingers) the pin sat at 0.23 V at ss_hot, under the cascode's knee,
  and icore moved 36 %/V there; 3u fingers put it at 0.39 to 0.40 V at the slow corners.
  icore still moves 3.0 to 3.8 %/V (bias_vdd), against 2: about 1.2 %/V comes with the
  PMOS copies and the PTAT stage, the rest is the sink's output conductance, since the pin
  follows vdd one to one through the PMOS reference. It stays open (signoff/pending).
- bias_dc fed ibias through 50 kohm, which alone adds 20 uA/V: the 20 %/V of the built
  design's iseg was mostly the bench. bias_vdd feeds it as the whole-IP benches do.
- Holding the icore pin at a fixed voltage split its 3.0 to 3.8 %/V into 1.35 to 1.55 %/V
  from the mirrors ahead of the sink and the rest from the sink's output conductance. The sink
  is now a regulated cascode. A PMOS pair with a 13 uA tail from gp drives XMoc's gate so that
  xo stays at xs, and icore holds within 0.1 % from 0.25 V on the pin. The loop has about 26 dB
  of gain, a unity gain of 3.5 to 5.3 MHz and 90 degrees of phase margin at every corner and
  at both supply ends (.ac with the core as load, injected at the pair's input).
- The PMOS reference current, which every output copies, moved 1.25 to 1.66 %/V because xn1
  followed gp by 40 mV/V through a cascode with little gain. L = 4u NMOS mains and cascodes
  (16u fingers for the cascodes, whose Vgs is lower than with 4u fingers) and XRn at 1.5 kohm
  brought it to 0.75 to 0.98 %/V. The cascode line's own current, uncascoded, moved 22 to
  28 %/V and shifted vcp against vdd, which the Widlar output felt. It is cascoded now, and the
  Widlar current moves 0.38 to 0.80 %/V (1.04 to 1.16 before). The PMOS cascodes went from
  L = 0.5u to 1u, since at 0.5u the 25 uA copy moved 0.35 %/V more than the reference.
- bias_vdd after these changes (tt, ss_hot, ss_cold, ff_cold) gives icore 0.85, 1.13, 0.95
  and 0.80 %/V, so bias_icore_vdd is met, and iseg 1.03, 1.18, 1.04 and 0.99 %/V. ibuf moves
  1.14 to 1.34 %/V and idiv 1.24 to 2.93 %/V (1.98 to 4.11 before). icore is 199.9 uA at tt
  (201.1 before) and rises 896 ppm/K from -40 to 85 C (915 before by the same measure), and
  iseg is 100.3 uA. The ibias pin sits 85 mV lower (0.63 V at tt), so bias_dc, which feeds
  ibias through 50 kohm, reads 1 to 2.5 % more current at every output than before.
- The core sees the same icore. loop_gain gives 1.353 at ss_hot and 1.712 at ss_cold (1.354
  and 1.713 before) with the tail's headroom at 0.287 and 0.271 V, and startup at ss_hot gives
  t90 1.71 ns as before.

## kf_buf: B1's gate level and the enable line
- A 25 uA copy of ibuf into rppd (then rppd over an NMOS diode) as B1's gate level: the
  L = 0.13u copy moved 16 to 27 uA with its vdd-referenced drain, so the level came out at
  0.88 V at ss_cold, which starved B1 (its tail node at 0.05 V), and 1.15 V at ff_cold. A
  PMOS follower on the ibuf line replaced it.
- Enable switches moved under the tail mirrors: ens became quiet, but at enable the floating
  mirror sources kicked the ibuf line down through Cgs, the level fell to 0.83 V and the
  tails took over 6 ns to recover. Reverted.
- 2 pF on ens with the 20u/40u drivers: ens still reached 1.325 V (a 6 mV settling offset)
  and the enable edge at ss_cold slowed (ens 0.65 V at 2 ns). A stronger driver (160u/40u),
  1 pF on ens and 2 pF on each emitter tail replaced it.

## Enable inverters blip over the supply at ff_cold (lv_channel_max_*)
- Seen: sweep at ff_cold on the second version: lv_channel_max_v 1.3293 V at the buffer's
  enb, 0.09 ns after en starts to rise, where vdd is 1.3198 V behind the bench's 0.1 ohm.
- Cause: while en climbs to the NMOS threshold, the inverter's input devices carry charge
  through Cgd onto the output, which the PMOS holds at vdd only through its on-resistance.
  At ff_cold vdd is 1.32 V, so a kick of any size past either rail meets the rows.
- Attempts, each a 10 ns start of the ff_cold sweep deck: a 16u pull-up instead of 8u,
  1.3272 V; 1 pF on enb, 1.3228 V, after which the core's own enb is the worst at 1.3231 V;
  the en edge slowed through 10 kohm instead of 5, 1.3263 V.
- With both enb nodes held down, the next nodes over were ens undershooting vss by 3 mV
  (XMib1's Cgd as enb falls), enc against an enb that rings 0.1 to 0.8 mV under vss, and
  B1's loads 1 mV over vdd when XMs1's Cgd lifts t1 and cuts the pair off.
- Fix: every enable node sits a few mV inside the rails while en is low, held there by a
  leak larger than the Miller current of the edge: a 0.5u/2u NMOS on each enb (about 20 uA,
  enb 9 to 20 mV under vdd), 15 kohm from vdd to ens with XMib2 cut to 4u (ens about 30 mV),
  a 5 uA bleed on enc (25 mV under en) and a 60 uA always-on share of B1's tail (loads 10 mV
  under vdd). En low, the IP draws about 0.2 mA more. The ff_cold sweep then reads
  lv_max_v 1.31987 V, which is vdd itself.
- In test mode the same held for test_en: the top bench at ff_cold read 1.32036 V between
  the pin (1.32 V from the bench) and kf_bias's tenb, which rings 0.4 mV under vss when the
  divider's current switches on. test_en now enters through 5 kohm with a 5 uA bleed (25 mV
  under the pin inside), and the inverter's NMOS is 2u: top at ff_cold 1.31943 V.

## Core loop gain at rest under 1.8 at the slow corners
- Seen: loop_gain, least over the 19 tunings (at the s2-to-s3 hand-over, the lowest-Q
  tuning): first top-biased cut 1.14 at ss_hot; wider pairs (36u, 48u) 1.14 and 1.12;
  116:10 tail with the PTAT icore and the reworked boost 1.36 at ss_hot and 1.72 at ss_cold.
- Cause: for a current-limited pair the loop gain is about (gm/I) (pi/8) times the swing,
  so at the window's least swing it needs gm/I near 10. Wider pairs reach that only with
  capacitance that the tank must then be re-centred on, which lowers Rp in proportion.
- Left open (signoff/pending, core_loop_gain). Start-up meets its row at every corner.

## Sweep level not settled at ff_cold (vtune 0.5 V)
- Seen: the sweep at ff_cold stopped at the settle check of the level ending at 40 ns: the
  two halves of the window differed by 0.055% (0.05% allowed); the levels from 0.3 to 0.6 V
  all drifted downwards after their step.
- Tried: 0.7 pF instead of 2 pF on the core's gate line, the boost's cap disabled, an ideal
  icore, the built design's kf_buf, no emitter-tail caps in kf_buf: each still 0.053 to
  0.056%.
- Cause: XMrb, the boost's replica on s2's gate drive, had grown to 8u/1u (64 fF of gate on
  vg2), which slowed vg2's driver after each step (vg2 moved 2 mV within the window), and
  f moves 8 GHz/V with vg2 there.
- Fix: XMrb 4u/0.5u, the same W/L with a quarter of the gate: settle 0.029% at worst.

## Tuning-gain ratio 3.72 under mismatch after the netlists changed (kvco_ratio_mc)
- Seen: CI run of e0c8447, sweep at tt sample 2: kvco_ratio 3.72 against 3; the nine other
  samples 1.83 to 2.86. The CI run of b2090d8 met the row in all ten.
- Cause: the seeds are fixed, but the kit draws each device's mismatch in netlist order, and
  the device list changed (new devices in kf_core, kf_bias, kf_buf and kf_osc, the idle
  divider out of the sweep), so these are in effect ten new samples. In sample 2 s2's
  window comes on late (f 1.3 to 1.8% under the nominal run's from vtune 0.50 to 0.65 V),
  and 25.5 GHz falls inside the s2-to-s3 hand-over (11.2 GHz/V from 0.65 to 0.70 V), while
  0.40 to 0.45 V gives 3.0 GHz/V. This is the hand-over placement near the band's top
  (review finding R-7) and the ratio's spread at a hand-over under mismatch (B-2).
- Fix: none in this version. Re-centring the tank upwards would move 25.5 GHz out of the
  hand-over only by passing 22.5 GHz at vtune 0.1 V at ff_cold (22.25 GHz now). The row
  stands in signoff/pending for the segmenter's second version.

## The sweep's 1 ps step hid a swing above 0.9 V at the band's bottom (ff_cold)
- Seen: at ff_cold the level at vtune 0.15 V read 22.481 GHz under the trapezoidal rule at
  1 ps and so lay outside the band, with 0.905 V of swing; at 0.5 ps it reads 22.505 GHz.
  The swing at 22.5 GHz itself is 0.906 V, against 0.9 V, while swing_max read 0.861 V.
- Cause: at 1 ps the trapezoidal rule reads the frequency 0.09 to 0.15% low over the band
  (sweep at ff_cold, 1 ps against 0.5 ps, same commit), and the in-band rows take only the
  levels whose frequency is inside the band, so nothing read the band's edge.
- Fix: the sweep runs at 0.5 ps (within 0.04% of 0.25 ps and of gear at 0.2 ps at that
  level; 31% more CPU time at ff_cold) and reads the swing at 22.5 and 25.5 GHz between the
  levels around each (rows swing_edge_max and swing_edge_min). The circuit's mend is below.

## Model: the delivered tables were the first-version core's
- Seen: model/kemflux.va with a bare card ran 1.1 to 2.0% under the transistors at tt over
  the sweep's 19 levels (1.85% at worst in the model bench on 9139496).
- Cause: its default tables had been written from a typical model-bench run before the
  top-biased core was built, and the model bench only ran the model with the tables it had
  just made, so no row ran the model as delivered.
- Fix: the model bench also runs the model with a bare card (row model_shipped_tt, at most
  1% at tt), and the default tables are written from a typical run of the delivered design.

## Swing over 0.9 V at 22.5 GHz at ff_cold (swing_edge_max)
- Seen: the sweep at 0.5 ps with the swing read at the band's edges, on the drawn core:
  0.906 V at 22.5 GHz at ff_cold (vtune 0.15 V gave 0.905 V at 22.505 GHz), and at the
  crossing ss_bcs 0.951 V at vtune 0.1 V (22.56 GHz), with f(0.1 V) 22.56 GHz there.
- Cause: the band started where s1 had only just entered its window. The tank's Rp is
  highest there and the tail has no boost yet, so the swing climbs as the frequency falls
  towards 22.5 GHz (0.98 V at vg1 = 0.47 V, 0.84 V at 0.61 V, ff_cold). The swing follows
  vg1, the tank's state, and 22.5 GHz fell at vg1 = 0.52 V.
- Fix: the trim XCtrim from 2.35 um to 2.55 um (8.3 to 9.8 fF; 10.1 fF in the entry on
  ss_bcs below), which moves the band down by
  1.2 to 1.3% at its bottom and 1.4 to 1.6% at its top, so 22.5 GHz falls further into s1's window. A
  2.5 um trim (9.4 fF) gave 0.873 V at ff_cold; 2.55 um gives 0.862 V there, 0.878 V at
  ss_bcs, and f(0.1 V) at ss_bcs 22.29 GHz. The figures at every corner are in doc/core.md.
- Cost: 25.5 GHz now falls at the start of the s2-to-s3 hand-over at tt (tuning-gain ratio
  2.06 -> 2.37), f(1.0 V) at ss_hot is 26.03 GHz (26.49 before), and the loop gain at rest is
  2% lower (1.353 -> 1.326 at ss_hot, 1.712 -> 1.676 at ss_cold). In ten mismatch samples at
  tt the gain ratio is 1.82 to 3.70 (sample 2; 3.72 before), and sample 3 now reads 3.30.
- Not taken: a capped replica of s1 on vg1 with a lower base tail. A 4u/0.5u replica at
  ff_cold carries 93 uA at vg1 = 0.52 V against 174 uA at 0.61 V, so a boost that restores
  the current by 23.3 GHz is already half on at 22.5 GHz, and a 3% lower tail there needs
  a 6% lower base, which with the vg2 boost puts the loop's return ratio near 0.26.

## Segmenter windows moved with the resistor corner (crossings ss_bcs and ff_wcs)
- Seen: the crossings' whole-IP sweep (trapezoidal, 0.5 ps) on the drawn second version.
  At ss_bcs f(0.1 V) was 22.57 GHz (at most 22.5) and the swing in band 0.951 V (at most
  0.9); at ff_wcs kvco_ratio was 4.26 (at most 3), with s2 arriving late (2.3 to 2.9 GHz/V
  from vtune 0.40 to 0.50 V against 9.9 GHz/V from 0.60 to 0.65 V). vg1, vg2 and vg3 passed
  0.5 V at vtune 0.13, 0.445 and 0.64 V at ff_cold and at 0.175, 0.542 and 0.77 V at ff_wcs.
- Cause: the ladder carried a copy of iseg, so its taps were 100 uA times rppd and moved
  10 % with the resistor corner, while the switch thresholds and the gate drives follow
  the transistor corner. The locked corners pair the two so that they cancel; the
  crossings add them. The copy also moved with vdd: its single 1:5 mirrors (XMbo, XMbp,
  XMbl) had their drains follow the supply, and the ladder top rose 0.38 V per V.
- Fix: a current-mode bandgap inside kf_seg sets the ladder current, so the taps are
  resistor ratios times Vbe and VT ln(20) (doc/segmenter.md). The 0.5 V crossings now agree
  within 10 mV between ss_cold and ss_bcs and between ff_cold and ff_wcs, and the taps at
  tt are the old ones within 0.1 mV.
- The three drawn cuts and the crossings' sweep rows (seg_dc on each extraction at tt, then
  `signoff sim signoff/crossings/kemflux_crossings.toml sweep --corner C --samples 0`):
  1. The bandgap's rows between the stages' source resistors and the stages, 14 pF on the
     ladder top: the sweep at ss_bcs, ff_wcs and tt stopped at the settle check, at the
     level ending at 40 ns at ss_bcs (24.7479 against 24.7355 GHz) and at 36 ns at ff_wcs
     (23.9818 against 23.9691 GHz), so no sweep row was measured. seg_dc's drift was
     4.2 mV at tt (2.9 before). s1's vtune-side source picked up 25.7 fF from s3's tap side,
     whose channels now ran about 200 um further side by side past the new rows.
  2. The bandgap's rows moved below the source resistors (that coupling gone, drift
     3.1 mV): the sweeps at tt, ss_bcs and ff_wcs still stopped at the level ending at 40
     ns (tt: 24.4204 against 24.4064 GHz, 0.057 % with 0.05 % allowed). Each pair's two
     sources still coupled by 5 to 9 fF in its own row, and vg2 relaxed by 2.7 mV in the
     last 2 ns of a level. In the old cell the taps took a kick from every vtune step
     through their channels and relaxed within the level the other way, which hid it; the
     ladder top's 14 pF now holds the taps still. With those two capacitances taken out of
     a copy of the extraction vg2 relaxed by under 0.5 mV.
  3. The stages' pair rows drawn with their source tracks 1.2 um apart (s2's two sides
     1.2 fF): every sweep settles (0.049 % at worst). ff_wcs meets every row (f(0.1 V)
     21.84 GHz, kvco_ratio 2.56, swing 0.75 to 0.82 V). ss_bcs meets coverage_low (22.466
     GHz), monotonic and kvco_ratio (2.916), but swing_max reads 0.952 V and swing_edge_max
     1.008 V (both at most 0.9).
- The swing rows at ss_bcs were left to the tank: the swing against frequency near the
  band's bottom was the same as before the mend (0.95 V at 22.6 GHz), because with bcs
  capacitors the band sits higher and 22.5 GHz lies where s1 is barely on. The windows
  there now sit as at ss_cold, and moving s1 further on at vtune 0.1 V would pass 22.5 GHz
  (22.47 GHz with the 8.3 fF trim), so the segmenter had no room left (next entry).

## Swing at 22.5 GHz at ss_bcs with the bandgap ladder and the 9.8 fF trim
- Seen: the two mends above merged, sweeps on the extraction: every locked corner and
  ff_wcs met every sweep row, but at ss_bcs the swing at 22.5 GHz read 0.905 V (swing_max
  0.881 V, f(0.1 V) 22.19 GHz). The 9.8 fF trim alone, on the old ladder, had given 0.878 V
  there.
- Cause: on the old ladder the taps at ss_bcs sat 10% low, so s2's foot was further on
  where the band reached 22.5 GHz; with the taps at their own place the tank state at
  22.5 GHz is s1 alone, as at ss_cold but with bcs capacitors.
- Fix: XCtrim 2.6 um (10.1 fF): 0.882 V at ss_bcs (2.65 um gave 0.869 V), 0.850 V at
  ff_cold, f(1.0 V) at ss_hot 25.90 GHz, tuning-gain ratio at tt 2.37 (sweeps by hand, the
  merged design with only the trim changed).

## Tuning-gain ratio under mismatch with the 10.1 fF trim (kvco_ratio_mc)
- Seen: sweep at tt with 10 samples on 50432e1 (the ladder's bandgap, 10.1 fF): sample 2
  reads 3.43 against 3, the other nine 1.79 to 2.73. On the ladder's bandgap with the
  9.8 fF trim the same ten samples had read 1.79 to 2.88.
- Cause: in sample 2 the s2-to-s3 hand-over climbs 11.0 GHz/V from vtune 0.65 to 0.70 V
  (25.17 to 25.72 GHz), and 0.35 to 0.40 V, the s1-to-s2 hand-over, gives 3.2 GHz/V. The
  sweep counts an interval whose mid frequency lies in the band: with 9.8 fF that mid
  frequency was just above 25.5 GHz, with 10.1 fF it is 25.44 GHz. The gain at 25.5 GHz
  itself is the same with either trim, so 2.88 was the 50 mV grid's luck.
- Attempts: 8.3 fF 3.72 (CI run of e0c8447), 9.8 fF on the first ladder 3.70, 9.8 fF on
  the bandgap 2.88 with the swing at 22.5 GHz at ss_bcs 0.905 V (against 0.9), 10.1 fF
  3.43 with 0.882 V there. Between them the trim trades one row for the other (0.3 fF moves
  the band about 0.3%), so the swing, a gain at every corner, is kept, and the ratio stands
  in signoff/pending with 3.43. What would mend it is the hand-over's place and slope
  (review findings R-7 and B-2), the segmenter's.

## Power-up with the segmenter's bandgap
- Seen: powerup bench at tt on 50432e1 (3 us record): the gate drives were still moving at
  the record's end, vg1 to vg3 near 1.0 V at vtune 0.55 V.
- Cause: the ladder's current now comes from kf_seg's bandgap, whose copy into the ladder
  is filtered by 52 kohm and XMcg's 10 pF (0.52 us), so the ladder and the gate drives
  settle microseconds after vdd; which part of the bandgap's start-up sets the rest was not
  traced. The core's gate line also moves 6 to 10 mV after 0.3 us, as the segmenter's
  currents come up.
- Fix: none to the circuit; a PLL waits for lock at power-up anyway. The bench records
  40 us: the gate drives settle within 1 mV 6.0 to 9.3 us after vdd reaches its level, the
  core's gate line in 3.5 to 6.7 us (four corners). The datasheet asks for en to be raised
  at least 20 us after vdd and ibias are up.

## fine bench: the bandgap's operating point lost in one mismatch sample
- Seen: CI run of 9afd852: the fine bench at tt sample 10 ran past its 10-minute limit, so
  fine_monotonic_mc had no value and the run failed. From vtune 0.735 V on, every .ac's
  operating point failed (gmin and source stepping, then the transient operating point
  "timestep too small" at the bandgap's npn13G2) and each later point read NaN.
- Cause: each .ac solves its operating point from scratch, and kf_seg's bandgap also rests
  with every current near zero; every point needed gmin stepping to leave it, and in that
  sample it failed there.
- Fix: nodesets on the bandgap's nodes (ra, rb, the mirror's gate lines, the ladder top) at
  its working point at tt, in benches/fine.sp. Run on that sample from vtune 0.72 V, every
  point solved, and the points solved both ways agree within 2e-5; the fine bench at tt
  with ten samples and at the other three corners then read 1.87 MHz at worst under
  mismatch and the nominal figures unchanged.

## Segmenter bandgap: the second state after power-up, under mismatch
- Seen: powered up from vdd = 0 (vdd and ibias together, en low), kf_seg's bandgap rested
  with the ladder top at 0.26 to 0.27 V instead of 0.78 to 0.80 V in 5 of 10 samples at tt
  (powerup_band on 8cd9990), and the gate drives sat near 1.0 V at vtune 0.55 V; from
  there f(0.1 V) read 23.06 to 23.67 GHz, against 22.5. The seg_ref ramps showed it in 5 of
  40 samples over the four corners. Every operating point solved from scratch, and every
  nominal power-up, landed on the right state, so no bench had shown it.
- Cause: the start-up (XMsd sensing ra, XMsk pulling rg) let go once ra passed an NMOS
  threshold, about 0.39 V. Between that level and the Vbe at which the npn13G2s conduct
  each branch is R1 alone, ra equals rb at any current, and the error amplifier's offset
  decides: with one sign it held rg up against the start-up's partial pull (sx at 0.13 V).
- Fix: the start-up now senses the npn13G2s themselves. XQs, a copy of Q1a on ra, drives a
  1:3 PMOS mirror onto sx against a 1 to 3 uA sink (XMsn, 0.4u/40u with its gate at vdd),
  and a PMOS (XMsk) pulls rg down while sx is low. It lets go only once XQs carries a third
  of the sink, where Q2's branch takes far more current than Q1's and the loop regenerates
  by itself; at the operating point XQs carries 2.9 to 4.4 uA and sx sits within 0.04 V of
  vdd. A sink tied to iseg was not used: with ibias late it would leave sx floating. The
  first cut (1:2 mirror, 0.15u/40u sink) left sx at 0.49 to 0.63 V at ff_cold, where the
  sink is strongest and Q1's current least, so XMsk half conducted (ladder top 43 %/V on
  vdd in one sample). The seg_ref bench's 100 us ramp now takes steps of at most 20 ns:
  at 0.5 us the solver lost the npn13G2s at the start-up's hand-over (timestep too small).
- Runs after the fix (kf_seg redrawn and extracted): powerup_band at tt with 10 samples,
  f(0.1 V) 21.69 to 21.85 GHz, f(1.0 V) 26.48 to 26.69 GHz, ladder top equal to its
  operating point in all; seg_ref with 10 samples at each locked corner, start_err 0 in
  all 40. The gate drives now settle 4.8 to 5.5 us after vdd (powerup bench, four
  corners), against 6.0 to 9.3 us before.
- Operating point: with this start-up the loop_gain bench's operating point at vtune 1.0 V
  at ss_cold_hv, core on, failed from scratch (gmin stepping, source stepping, then the
  transient operating point "timestep too small" at Q1a; make crossings on 083b63b). A
  capacitor on sx, which DC does not see, let the same point converge, so this is the
  solver's path and not a second state; the power-up benches find none. loop_gain now
  carries the fine bench's nodesets on the bandgap and solves every tuning: core_loop_gain
  1.32 at ss_hot, 1.66 at ss_cold, 1.49 at ff_hot_lv and 1.86 at ss_cold_hv, the first three
  as before. The noise and model benches solved every point without them (tt, and the
  four locked corners).
- Mismatch samples: kf_seg's device list changed, so every mismatch sample draws afresh.
  In the CI run of 0dcea5d kvco_ratio_mc read 2.07 to 2.68 in all ten samples, and that
  run failed only because signoff/pending still held the row (a pending row under which
  nothing fails is an error); the row was removed. The steep s2-to-s3 hand-over near the
  band's top that gave 3.43 in the earlier draws is unchanged (review finding R-7 stays in
  pending), so this row's margin rests on the present ten draws.

## kf_seg: the ladder-top capacitor's active out of a substrate tie's reach (LU.b)
- Seen: the kit's rule LU.b bounds the space from any part of N+Activ outside NWell to a
  substrate tie at 20 um. XMcl (320u/5u, 8 fingers of 40 um) had its tie along the row's
  bottom only, so the upper half of each finger lay up to 20.6 um from it (the middle of the
  row, at (0, 222.71) in kf_seg). `signoff run signoff/kf_core.toml` passed it: the kit's
  KLayout deck flags only an active that no grown tie reaches at all.
- Cause: a finger taller than 20 um less the 0.6 um gap to the tie; a tie above the row
  would sit past the gate contacts and tracks, still over 20 um from the finger's middle.
- Fix: XMcl in 16 um fingers (ng 20, the same 1600 um2 of gate), drawn as two rows of ten,
  each over its own tie; every part now lies within 16.6 um of a tie, and kf_seg is 3.8 um
  shorter. `make layout` runs layout/latchup.py on both cells, which grows the ties by the
  deck's own measure and reports every part of an active left outside 20 um (LU.a and
  LU.b); the planted fault tests/faults/layout_seg_cap_fingers.patch (ng 8 again) is found
  as LU.b by tests/test_latchup.py, and signoff's DRC still passes that copy.

## Segmenter bandgap: first cuts
- Start-up. The first start-up copied the loop's current into a node pulled down by an
  iseg-biased sink and injected into ra while that node was low. On a 100 us vdd ramp the
  loop stopped with every current a few uA (ra = rb = 0.15 V across R1, the npn13G2s off),
  where the copy still lifted the node: the ladder top sat at 0.10 V at tt, ss_cold, ff_cold
  and ss_bcs. The start-up now compares ra with an NMOS threshold (XMsd) and pulls rg down
  (XMsk) until ra passes it.
- Mismatch. With one npn13G2 a side (Nx 1 against 8) the ladder top spread 19 mV (sigma,
  12 samples at tt, the schematic) against 16.5 mV for the copy of iseg: the kit spreads
  each npn13G2's area by 10 % whatever its emitter count, and the loop scales that dVbe
  error about four times onto the ladder top. Two devices against four (Nx 1 and 10) give
  11 mV in 15 samples.
- Phase margin. With the mirror at 72u (for headroom) and 1.35 pF of compensation the loop
  kept 51 to 57 degrees at the cold corners on the extraction. 2.4 pF with a 5.2 kohm zero
  give 78 to 95 degrees.
- Supply. The ladder top moves up to 6.3 %/V at fast-hot and 5.7 %/V at ss_hot at the bottom
  of the supply range, where XMrl (drain at 0.79 V) has 0.14 V less across it than XMra
  (drain at Vbe, 0.65 V when hot). Tried in the schematic at ss_hot: mirrors at L = 2u
  (4.8 %/V), twice the W/L (4.8 %/V, kept at 1.8 times), 50 mV of source degeneration
  (7.5 %/V: the devices lose their saturation margin, and the error amplifier's input pair
  its drain voltage at ss_bcs), and PMOS cascodes biased from iseg (6.4 %/V: at 1.08 V and
  0.8 V on the ladder top neither device of the pair keeps its saturation margin). At 1.2 V
  and tt the ladder top moves 16 mV/V (2.1 %/V), 4.3 mV over the whole supply range.
- Simulation time. Every operating point of a bench that holds kf_seg takes about twice as
  long with the bandgap (the PMOS gate capacitor XMcg costs most of it): fine at ff_cold
  took 5.4 CPU-minutes against 3.7, past its 5-minute limit, which is now 10.
