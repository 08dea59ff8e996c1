# CI time: where the sweep's time goes, and what was cut

The sweep (the whole mission-mode IP, 19 tuning levels, about 1e5 time points) is run 14
times by CI: four corners and ten mismatch samples. Its time sets the CI budget, so we
measured each candidate cut on the same netlist (the first circuit's core) before
making it, at tt and ss_cold. Runs were `signoff sim build/exp/exp.toml VARIANT --corner C
--samples 0` on the 8-core machine, beside other jobs, so the CPU seconds below carry a
load error of about 10%; the number of time points does not.

| variant | corner | time points | CPU s | figures against the committed sweep |
|---|---|---|---|---|
| as committed: 12 ns first level, 4 ns levels, HBT self-heating on in the idle divider | tt | 103290 | 503 | reference |
| as committed | ss_cold | 97474 | 489 | reference |
| self-heating off in the idle divider (selft = 0) | tt | 103302 | 544 (heavier load) | every level's frequency within 0.31 MHz (0.001%), swing within 0.5 mV, power equal |
| selft = 0, 3.5 ns levels | tt | 92065 | 495 | levels within 0.01%, settle check passed (0.021%) |
| selft = 0, 3.5 ns levels | ss_cold | 86852 | 480 | fails the settle check at 34.5 to 36.5 ns (0.055% against 0.05%) |
| selft = 0, 3 ns levels | tt | 80827 | 378 | fails the settle check at 31 to 33 ns (0.096%) |
| selft = 0, 3 ns levels | ss_cold | 76255 | 362 | swing not settled at 13 to 15 ns (halves 0.885 and 0.857 V) |
| selft = 0, KLU solver | tt | 103302 | 513 | kvco_ratio 1.8703 against 1.8687, the rest equal |

What we kept: selft = 0 on the divider in the sweep, where no HBT carries current, so the
thermal node is switched off exactly (the tool notes measured 13% on this bench). Shorter
levels were dropped, because the settle check fails at ss_cold with 3.5 ns and at both
corners with 3 ns: after a step the boost loop and the segmenter's drivers take about 2 ns
to settle within 0.05%. The KLU solver was left off, because its gain was within the load
error here and the kit's own start-up file warns that it does not work for every
simulation. The first level stays at 12 ns, because the LO drifts by about 0.2% over the
first 10 ns while the buffer's HBTs warm up (seen in the top bench at tt).

The top bench (test mode, three tunings) went from 90 ns to 71 ns: 18 ns windows still hold
three periods of div_out at 172 MHz, and a 3 ns settle after each step gives the same ratio
(128.00) as before at 0.55 and 1.0 V.

The whole CI run on a clean clone (2026-12-23, with the drawn core and every change above)
took 232 CPU-minutes, and a second run 215. The sweep's 14 runs are 148 of the run folders' 259 minutes, the top
bench 48, and the fine bench 21, which grew from 1 when it started to take the core's
large-signal capacitance from two short transients at its own corner (review R-8). The
150 CPU-minutes asked are not reached, and the item stands in signoff/pending (ci_budget).

## Integration method and tolerances (drawn core, 2026-12-23)

A second round of cuts was measured on the drawn core with the sweep deck as committed then
(gear, reltol 1e-4, 1 ps largest step), each at tt with three to five other simulations
running on the 8-core machine (`signoff sim` of an experiment configuration that includes
signoff/kemflux.toml; CPU seconds from /usr/bin/time).

| variant | CPU s | f at 0.1 V | f at 1.0 V | kvco_ratio | swing in band | settle |
|---|---|---|---|---|---|---|
| gear, 1 ps (as committed then) | 604 | 21.471 | 26.149 | 2.3222 | 0.6548 to 0.8123 | 0.022% |
| gear, 1 ps, `.options bypass=1` | 594 | 21.471 | 26.150 | 2.3173 | 0.6548 to 0.8122 | 0.022% |
| gear, reltol 2e-4 | 517 | 21.454 | 26.101 | 2.3462 | 0.6517 to 0.8120 | 0.021% |
| gear, 0.5 ps | 784 | 21.551 | 26.242 | 2.3125 | 0.6622 to 0.8187 | |
| trapezoidal, 1 ps | 498 | 21.553 | 26.244 | 2.3083 | 0.6624 to 0.8193 | 0.022% |
| trapezoidal, 0.5 ps | 769 | 21.576 | 26.285 | 2.3085 | 0.6643 to 0.8197 | |

Gear at a 1 ps step reads the frequency 0.5% and the swing about 1.2% low: halving its step
moves it to where the trapezoidal rule already is at 1 ps, and halving the trapezoidal step
moves that by 0.1% more. The trapezoidal rule at 1 ps is therefore both closer to the
converged figures and 17% faster, so the sweep, the top bench and the fine bench's
calibration transients now use it. Run at the other corners it gave (CPU s) 597 at
ff_cold, 475 at ss_hot and 474 at ss_cold, every level settled. Bypass saved under 2%, within the load error, and reltol 2e-4 saves 15% while moving
the frequency the wrong way.

The finer look had a cost for the design: at ff_cold the trapezoidal sweep reads the
largest in-band swing as 0.901 V, against 0.8947 V under gear and the 0.9 V limit. The
tail current was trimmed for it (doc/failures.md).

The first level was then cut from 12 to 8 ns (trapezoidal rule, tt and ss_cold): f at 0.1 V
moved by -0.03% and -0.04% (the buffer's HBTs are still warming, with a thermal time
constant of about 5 ns), every other figure within 0.002%, and the settle check held
(0.022% at both). The sweep is now 80 ns.

The startup bench followed (trapezoidal against gear, CPU s at tt, ss_hot, ss_cold, ff_cold):
122/224, 113/165, 138/235, 165/288; t90 1.86/1.87, 2.51/2.56, 2.10/2.10, 1.53/1.51 ns, the
pair's largest Vds within 4 mV.

## Shorter levels with a stiffer core gate line

These runs were made with gear at a 1 ps step, before the change of method above.

After a tuning step the core's tail gate line recharges from the reference's 1/gm, so we
tried the sweep's shorter levels again with the reference and the line at 200 uA (twice
the current, the tail still 2.0 mA). The decks were the sweep with the staircase re-timed
(the first level still 12 ns) and `meas/sweep_post.py --step 3e-9` or `--step 3.5e-9` as
the post, run with `signoff sim build/exp_core/exp.toml BENCH --corner C --schematic
--samples 0`. The settle check stops at the first level that fails, so the worst level was
read from the same sweep.dat with the check applied to every level.

| core reference | levels | corner | CPU s | settle check | worst level |
|---|---|---|---|---|---|
| 100 uA | 3.5 ns | tt | 415 | passed, 0.023% | vtune 0.35 V |
| 200 uA | 3.5 ns | tt | 454 | passed, 0.029% | vtune 0.70 V |
| 100 uA | 3.5 ns | ss_cold | 529 | fails, 0.062% at 38 to 40 ns (vtune 0.50 V), four levels over 0.05% | vtune 0.50 V |
| 200 uA | 3.5 ns | ss_cold | 506 | fails, 0.065% at 38 to 40 ns (vtune 0.50 V), three levels over | vtune 0.50 V |
| 100 uA | 3 ns | tt | 420 | fails, 0.133% at 34 to 36 ns (vtune 0.50 V), nine levels over | 0.187%, vtune 0.70 V |
| 200 uA | 3 ns | tt | 457 | fails, 0.143% at 34 to 36 ns, eight levels over | 0.213%, vtune 0.70 V |
| 100 uA | 3 ns | ss_cold | 391 | fails, 0.065% at 19 to 21 ns (vtune 0.25 V), twelve levels over | 0.260%, vtune 0.70 V |
| 200 uA | 3 ns | ss_cold | 423 | fails on the swing at 13 to 15 ns (halves 0.876 and 0.850 V), twelve levels over in frequency | 0.283%, vtune 0.50 V |

The stiffer line does not shorten the settling: every level length passes or fails as
before, and the worst levels are a little worse. The levels that fail are mid-band, from
vtune 0.45 to 0.85 V at tt, where s2 and s3 are part-way on. There the three gate drives
still rise by 5 to 8 mV between the two halves of the measured window with 3 ns levels,
and the frequency follows them. The segmenter alone with its switch loads, on the same
3 ns staircase through 2 kohm, shows the same drift (vg2 5.7 mV and vg3 7.3 mV at vtune
0.50 V, tt), while vtune itself has settled to 0.05 mV. The settling is set by kf_seg's
gate drives, not by the core, and the levels stay at 4 ns.

On the drawn core with the 200 uA gate line, `signoff sim build/exp_core/exp.toml BENCH
--corner C --samples 0` gave the committed 4 ns sweep and the 3.5 ns one side by side (the
3.5 ns run at tt still had vtune's pwl, the others the behavioural staircase; at tt the two
forms of the 4 ns sweep agree within 0.1% in every figure). The 3.5 ns levels pass at tt and
fail at ss_cold: 0.055% at 38 to 40 ns (vtune 0.50 V), worst level 0.070% at vtune 0.65 V,
three levels over 0.05%, so that run printed no figures. 4 ns is still the shortest length
that passes at both corners.

| figure | tt, 4 ns | tt, 3.5 ns | ss_cold, 4 ns | ss_cold, 3.5 ns |
|---|---|---|---|---|
| f_low_ghz | 21.464 | 21.464 | 21.520 | none |
| f_high_ghz | 26.139 | 26.138 | 25.964 | none |
| rise_min_mhz | 31.44 | 31.82 | 16.61 | none |
| kvco_ratio | 2.342 | 2.347 | 2.274 | none |
| swing_min_v / swing_max_v | 0.653 / 0.812 | 0.653 / 0.812 | 0.559 / 0.719 | none |
| p_mw | 20.80 | 20.80 | 15.19 | none |
| settle_max_pct | 0.024 | 0.040 | 0.014 | fails (0.055) |
| CPU s | 545 | 480 | 528 | 556 |

## The CI run after these cuts

The CI run of 2026-12-23 on commit c38091d (clean clone, 8 cores, nothing else running)
took 199 CPU-minutes and 26 min 31 s of wall time, against 232 and 215 before. The run
folders add up to 198 minutes: the sweep 107 (14 runs, 6.1 to 10.1 min each), top 29, fine
25 (a third calibration transient came in), divider 17, startup 11, div_idle 5, noise 3,
and the planted divider fault 0.6 (one rerun at tt, where it had been twelve). The 150
CPU-minutes are not reached; on a 2-core machine the run is about 100 minutes of
simulation, inside the 120-minute limit. The next cut in reach is the segmenter's settling
after a tuning step, which holds the sweep's levels at 4 ns.

The fine bench's coarse scan was then narrowed to +-300 MHz around the previous point's
zero (the whole range at the first point or where that finds none): the fine curves at tt
and ss_cold were identical to the CI run's to the last digit, in 79 and 85 CPU s. The CI run
on commit 466b0c7, with that and the buffer's enable slowed, took 169 CPU-minutes and 22 min
36 s of wall time (run folders: sweep 92, top 28, fine 18, divider 14, startup 9, div_idle 4,
noise 2.5, the divider fault 0.5). That is about 85 minutes on a 2-core machine, still over
the 150 CPU-minutes asked.
A second run on d6a4311 (documents only changed) gave the same figures in 21 min 36 s and
163 CPU-minutes.

The counter's benches add about 2 to 3 CPU-minutes (`signoff sim signoff/kemflux.toml BENCH
--corner tt --samples 0` at commit 6356dc1, user plus system time): the stock flow 79 s (69 s
wall on its 2 cores), the counter bench on the model 25 s, the Icarus reset test 0.9 s, and
the planted logic fault one more counter run (56 s when run by hand on a patched copy,
beside other jobs).

## The CI run with the model and the counter

The CI run of 2026-12-23 on commit 6cde097 added the model bench (four corners), the
counter's bench, reset test and flow, and their two planted faults. It took 170
CPU-minutes (10122 s user and 88 s system) and 26 min 5 s of wall time on 8 cores, within
the 180 CPU-minutes budgeted with the model and logic; on a 2-core machine that is about
85 minutes. The run folders add up to 164 minutes: the sweep 82 (14 runs, 5.4 to 8.0 min
each), top 24, fine 17, model 13.3 (2.8 to 4.2 min a corner), divider 12.6, startup 7.9,
div_idle 3.9, noise 2.2, flow 1.1, counter 0.4, and under 1 for the rest. The three
planted faults took 5.5 more (the tank fault's model run 4.7, the divider fault 0.5, the
counter fault 0.4). The benches that were there before the model came to 150 minutes.
The next CI run, on 627eb0c with the same benches, took 180.5 CPU-minutes (10740 s user and
93 s system, 27 min 21 s), 0.5 over the 180; ci_budget stands in
signoff/pending.

## Second version: the idle divider out of the sweep

The CI run of the second version's core (b2090d8) took 251 CPU-minutes, and a run of
d486a49 beside other jobs 332. Each whole-IP run had grown: the top-biased core, kf_bias's
cascodes and the extracted cells cost about twice the built design's per run. A 6 ns start
of the tt sweep deck, run three ways beside other jobs, showed where the time goes:

| variant | CPU s |
|---|---|
| as committed then (the whole IP, the divider idle) | 57.0 |
| the divider's instance removed | 25.1 |
| lvstress's saves and maxima removed | 52.8 |

The idle divider (44 HBTs and its CML stages, none carrying current in mission mode) cost
the simulator more than the oscillator. The sweep and the startup bench now load B2 with
the divider's input network, as the fine bench and the model bench already did, and the
divider's own voltages in mission mode are held by div_idle at every corner (idle_lv_max,
idle_hbt_vce), where they always were. The sweep's power row leaves out the idle divider's
own draw from vdd, which div_idle prints (idle_vdd_ua, 14.9 uA at tt, 0.02 mW against
20.37 mW). No run with and without the divider on the same commit was made; against the
CI run of b2090d8, which still had the divider and the earlier kf_bias and enable nodes, the
tt sweep reads f 22.11 and 27.06 GHz both times, kvco_ratio 2.07 against 2.06 and the swing
0.72 to 0.85 V against 0.72 to 0.86 V.

Two cuts were tried on the committed tt sweep deck (e0c8447) and dropped, because neither
saved time: reltol 2e-4 instead of 1e-4, 315 s against 310 s, figures within 0.02%; a
1.25 ps largest step, 315 s with 14% fewer time points (each took more Newton iterations),
f 0.07% lower. The transient's cost follows the circuit and its simulated time, not the
step limit.

The CI run of e0c8447 (clean clone, 8 cores, nothing else running) took 231 CPU-minutes
(13760 s user, 104 s system) and 38 min 51 s of wall time. Its run folders, from each
folder's first file to its last, with eight runs sharing eight cores:

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| sweep (4 corners, 10 samples) | 14 | 4.3 to 7.0 | 73.2 |
| top | 4 | 8.1 to 13.8 | 41.8 |
| fine (4 corners, 10 samples) | 14 | 2.4 to 4.0 | 38.7 |
| model | 4 | 5.7 to 8.5 | 26.8 |
| divider | 20 | 0.7 to 1.4 | 17.4 |
| planted faults (tank 10.7, divider 0.7, counter 0.5) | 3 | | 11.8 |
| startup | 4 | 1.5 to 2.2 | 7.3 |
| div_idle | 4 | 1.0 to 1.7 | 5.2 |
| noise | 1 | 3.7 | 3.7 |
| loop_gain, flow, seg_dc, seg_loop, counter and the rest | | | about 6 |

The 190 CPU-minutes asked are not reached (ci_budget in signoff/pending). On a 2-core
machine the run is about 116 minutes, just inside the 120-minute limit there. The next CI
run, on 7fb256e (same circuits and benches, documents and signoff/pending changed), read
every figure the same but took 274 CPU-minutes (43 min 36 s): sweep 92.6, top 50.1, fine
41.1, model 30.0, divider 24.4, faults 11.1, startup 8.5, div_idle 5.6, noise 4.2. Nothing
else ran on the machine in either run, so its speed moves by about 20% between runs; at
274 the run is about 137 minutes on 2 cores, past the limit.

## Second version: the sweep at 0.5 ps and the segmenter's bandgap

Under the trapezoidal rule at 1 ps the sweep read the frequency about 0.14% low near
22.5 GHz, which decided whether a level counted in the band, so it now runs at 0.5 ps
(doc/failures.md). kf_seg's bandgap makes every operating point about twice as slow to
find. The CI run of 79136eb (clean clone, 8 cores, nothing else running) took 332
CPU-minutes (19797 s user, 136 s system) and 52 min 19 s of wall time. Its run folders,
from each folder's first file to its last:

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| sweep (4 corners, 10 samples) | 14 | 9.3 to 11.4 | 141.1 |
| fine (4 corners, 10 samples) | 14 | 3.3 to 5.5 | 57.4 |
| top | 4 | 9.0 to 14.7 | 45.5 |
| model | 4 | 7.2 to 9.5 | 32.7 |
| divider | 20 | 0.7 to 1.5 | 16.7 |
| planted faults (the check's own time) | 3 | | 10.8 |
| startup | 4 | 2.0 to 2.9 | 9.4 |
| div_idle | 4 | 0.9 to 1.8 | 5.0 |
| noise | 1 | 4.5 | 4.5 |
| loop_gain, flow, seg_ref, seg_dc, seg_loop, counter and the rest | | | about 7 |

The 190 CPU-minutes asked are not reached (ci_budget in signoff/pending). On a 2-core
machine the run is about 166 minutes, past the 120-minute limit there.

## Second version: the power-up rows

The rows on the state that a power-up reaches add the powerup_band bench (the whole IP
powered up for 25 us, then the band's two ends at 0.5 ps; 4 corners and 10 samples at tt)
and ten mismatch samples of seg_ref at each locked corner. The CI run of 0dcea5d (clean
clone, 8 cores, nothing else running) took 415 CPU-minutes (24705 s user, 168 s system)
and 62 min 28 s of wall time. Its run folders, from each folder's first file to its last:

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| sweep (4 corners, 10 samples) | 14 | 9.8 to 12.0 | 147.9 |
| fine (4 corners, 10 samples) | 14 | 4.2 to 6.7 | 68.8 |
| top | 4 | 9.7 to 15.5 | 48.6 |
| model | 4 | 8.4 to 11.2 | 37.7 |
| powerup_band (4 corners, 10 samples) | 14 | 2.2 to 2.8 | 34.8 |
| divider | 20 | 0.6 to 1.6 | 19.0 |
| seg_ref (4 corners, 10 samples at each) | 44 | 0.3 to 0.6 | 18.3 |
| planted faults (the check's own time) | 3 | | 11.4 |
| startup | 4 | 1.8 to 3.1 | 8.8 |
| div_idle | 4 | 1.1 to 2.1 | 6.4 |
| noise | 1 | 4.7 | 4.7 |
| loop_gain, flow, seg_dc, seg_loop, counter and the rest | | | about 7 |

The divider, which did not change, took 14% longer than in the run of 79136eb, so part of
the growth of the other benches is the machine. On a 2-core machine the run is about 207
minutes, past the 120-minute limit there (ci_budget in signoff/pending).
