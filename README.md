# Kemflux

Kemflux is a varactor-less K-band LO oscillator for a point-to-point radio on IHP SG13G2.
A cross-coupled NMOS core sits on a split transformer whose three secondaries are shorted,
one at a time, by sg13_lv NMOS variable resistors; a segmenter turns one tuning voltage
(0.1 to 1.0 V) into the three gate drives, so the frequency rises through 22.5 to 25.5 GHz
with no varactor and no band switch. A three-stage CML buffer drives the mixer, and a
divide-by-128 gives the production tester the frequency at about 190 MHz.

```
                                         ct: primary centre tap, fed by kf_core's PMOS tail
                                                 |
 vtune --[kf_seg]--vg1,vg2,vg3--+      +------------+
 0.1..1.0 V   rppd ladder       |      |  kf_tank   |  split transformer:
                          +-----v---+  |  primary   |  primary + s1 s2 s3,
 ibias --[kf_bias]-icore->| kf_core |==|  s1 s2 s3  |  Q = 10 coils
 100 uA    |  |  |        | pair,   |  +-----+------+
 en -------+  |  |        | tail,   |        | p/n (10.1 fF trim MIM across them)
 test_en -----+  |        | 3 switches       v
                 |        +---------+  [kf_buf: B1 > B2 > B3] ==> lop/lon (mixer, 40 fF/side)
                 | ibuf, iseg                  |
                 +-- idiv (test mode only)     | B2, AC-coupled
                                               v
               vtest (2.5 V test supply) -> [kf_div: 3 x HBT /2, kf_lvl,
                                              4 x CML /2, kf_cml2cmos] --> div_out = f/128
                                                                               |
                                         ref_clk 25 MHz --> [kf_counter, RTL] <-+--> count, valid
```

kf_core and kf_seg are drawn and simulated from their extraction; the other blocks are
schematics. The core is top-biased: its pair's sources are at vss and a PMOS tail drives the
primary's centre tap, so the tank nodes stay under 1.32 V (doc/core.md). The specification names two HBT /2 stages: the third is a departure that
stands in signoff/pending, because no sg13_lv CML /2 toggled at 6.5 GHz at ss_cold. The
counter (rtl/kf_counter.sv) is hardened through the kit's stock OpenROAD flow, and a
Verilog-A model (model/kemflux.va) gives the frequency against vtune from tables that its
bench makes at each corner. The datasheet is doc/datasheet.md.

## Results

kf_core and kf_seg are simulated from their drawn layout's extraction (Magic's capacitance,
with each device's fingers merged back, `make extract`); every other block is a schematic
with junction areas and estimated wire loads. The model row compares the Verilog-A model
with those transistors at the same corner, and the counter's rows run on the model. Run:
the CI run of 2026-12-25 on commit 0dcea5d (`bash .ci/run` on a clean clone, which runs `make test`), read from its run folders
in build/signoff/kemflux/spec; the rows not listed (power, divider, counter, flow and the
project's own) are in that run's table.md and in the datasheet. The CI run of 2026-12-26 on
commit 5d2d7c4, with kf_seg's ladder-top capacitor redrawn in shorter fingers, gave the same
figures, to the digits shown, in every row of the table below and in the project's own rows
further down. The transient benches use
the trapezoidal rule, and the sweep a 0.5 ps step (doc/ci_time.md has why).

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| f at vtune 0.1 V (coverage_low) | <= 22.5 GHz | 21.77 | 21.60 | 21.62 | 21.93 | met |
| f at vtune 1.0 V (coverage_high) | >= 25.5 GHz | 26.57 | 25.90 | 26.29 | 26.99 | met |
| tuning gain, largest over smallest (kvco_ratio) | <= 3 | 2.36 | 1.95 | 2.10 | 2.40 | met |
| the same under mismatch, ten samples at tt (kvco_ratio_mc) | <= 3 | 2.07 to 2.68 | | | | met |
| core swing, peak differential, in band and at 22.5 and 25.5 GHz | 0.4 to 0.9 V | 0.68 to 0.81 | 0.53 to 0.74 | 0.61 to 0.77 | 0.78 to 0.85 | met |
| LO at the mixer, test mode, least of three tunings (function) | >= 300 mV | 499 | 381 | 468 | 545 | met |
| f_LO / f_div - 128, largest (count) | <= 0.1 | 0.0149 | 0.0231 | 0.0052 | 0.0148 | met |
| start-up t90, worst tuning (startup) | <= 3 ns | 1.22 | 1.94 | 2.09 | 0.97 | met |
| model against the transistors, worst of 19 tuning levels (model) | <= 1 % | 0.102 | 0.075 | 0.128 | 0.210 | met |
| phase noise at 10 MHz, core and tank, Leeson estimate (stretch) | <= -110 dBc/Hz | -113.0 (an estimate) | | | | met (stretch) |

Four planted faults stand in the configuration, each a patch applied to a copy, and the CI
run caught each: the CML /2's slave clocked like its master (divider_ratio_tt), K1 of the
tank entered as 0.043 (model_f_high_tt, the model's f(1.0 V) at tt), the pair's drain
tracks overlapping in the layout (LVS of kf_core), and the counter's window cut to 99
reference periods (counter). The layout fault is kf_core.toml's, which `make` did not reach in
that run (see "CI time"); it was caught when kf_core.toml was run by hand in the same clone.

The startup bench starts the oscillator from a noise current of the density that .noise
gives across the tank, injected as 29 tones, and takes the later of the core's and the LO's
t90 at both tuning ends and at the lowest-Q tuning. The start-up time holds for an en edge
once vdd and ibias have settled; at power-up the segmenter's bandgap and the gate drives
settle 4.8 to 5.5 us after vdd (powerup bench, by hand), so en is raised at least 20 us
after vdd and ibias (doc/datasheet.md, "Modes"). The segmenter's own FM noise, stated apart
from the core's Leeson estimate, is -86.2 dBc/Hz at 10 MHz (an estimate), so the total is
set by the segmenter; it is printed as a stretch row and gates nothing.

The project's own rows (doc/design_review.rst), from the same run: the swing at 22.5 and
25.5 GHz themselves 0.56 to 0.85 V; B1's input 6.8 to 7.4 fF per side on the tank
(<= 15); segmenter on-level >= 0.905 V and off-level 0.20 V at ff_cold; the segmenter's
bandgap starts from both ramps at every corner and in ten mismatch samples at each, with 80
to 95 degrees of phase margin; powered up from vdd = 0, the whole IP tunes 21.60 to 21.93 GHz
at vtune 0.1 V and 25.92 to 26.99 GHz at 1.0 V over the corners, and 21.69 to 21.85 and
26.48 to 26.69 GHz in ten mismatch samples at tt (powerup_band); the
pair's Vds and Vgd from the en edge at most 1.21 V in the sweep and in the start-ups; least
rise over 5 mV steps (.ac) 1.17 MHz at worst, 1.82 MHz under mismatch; the core's boost
loop 0.19 to 0.21 (<= 0.25); the divider's HBT tails at least 1.11 mA; kf_bias's iseg and
icore within 1.18 and 1.12 %/V of vdd (<= 2); the PMOS tail at least 0.27 V at rest; the
shipped model with no parameters on its card 0.103% from the transistors at tt
(model_shipped_tt). Every sg13_lv device stays within the project's 1.32 V: the oscillator
over the sweep 1.16 to 1.31 V at tt and the slow corners and 1.3199 V at ff_cold, where vdd
itself is 1.32 V; the whole IP in test mode 1.3194 V at ff_cold; the idle divider 1.3124 V
at ff_cold (div_idle). Open: the core's loop gain at rest, 1.32 at ss_hot and 1.66 at
ss_cold against 1.8.

The sweep at typical on the drawn core (`make sim` makes it; this one is the tt sweep of
the same CI run): frequency, tuning gain, core swing and the three gate drives against
vtune. At tt the band from 22.5 to 25.5 GHz spans vtune 0.25 to 0.69 V.

![sweep at typical](doc/sweep_tt.png)

What is not met stands in signoff/pending, which CI prints, with its best figure: the
core's loop gain, the third HBT /2 (a
departure), the part of review finding R-7 still open, the crossings' misses and the CI
time budget.

## Drawn core and segmenter

kf_core and kf_seg are drawn by layout/kf_core.py, a klayout.db script that places the kit's
PCells (SG13_dev) in hand-ordered rows. Every device's w, l and finger count is read from
its schematic by instance name when the script runs, so a resize needs no edit; a device
added to or removed from a schematic stops the script with the names. Each MOS row carries
its gates on Metal2 tracks above the active, its drains on tracks over it, its sources on
tracks below and a substrate or well tie along its whole length; Metal3 channels beside
the rows join the tracks of a net, and the ports are labelled on them. No part of an active
lies more than 20 um from its tie (the kit's rules LU.a and LU.b): `make layout` runs
layout/latchup.py on both cells and stops on a find. That is the project's own check,
because the kit's KLayout deck, as signoff runs it, flags only an active that no tie reaches
at all, and passes a long active whose tie reaches one end.

- kf_core, from the bottom: the enable inverter (XMi2 with the enb leak XMl, then XMi1), the enable switch in
  two PMOS rows of four XMen blocks with five of its replica XMenr's ten fingers in the
  middle of each row, the tail mirror in two rows drawn the same way (XMtail blocks with
  five of XMref's fingers in the middle, so the replica sits under the reference and the
  reference inside the tail's array), one row of the centre-tap capacitor XCct (on the
  left, where ct leaves the cell), the gate-line capacitor XCg (over the mirror's gate
  tracks) and its kick compensation XCk, the pair, the three switches (s1 nearest the pair, each centred on the cell's
  axis with its a side to the left and its b side to the right), and the boost (XMnb, XMcap
  and XMrb, then XMpc) over the switches, so vg2 runs no longer than vg1 and vg3. The pair
  is two rows, each one active whose fingers run ABBA... with a dummy at each end; the
  upper row is the lower one turned by 180 degrees with XMa and XMb exchanged, so the pair
  is common-centroid and n's routes are p's turned about its centre. The capacitor row
  lies under the pair and is as wide as the mirror, so the p and n channels run beside the
  pair's rows alone.
- kf_seg, from the bottom: the ladder's bandgap (its npn13G2s in two rows, each unit device
  between two of the ten-emitter side's, its resistors, the start-up's sense npn13G2 in a
  row of its own, the error amplifier, the start-up's long sink, its mirror and pull-down, the
  mirror with both loop branches spread through the ladder copy, the gate capacitor, the
  ladder-top capacitor in two rows of 16 um fingers, each over its own tie, and the
  compensation), the pairs' source resistors (each pair side by side, a
  grounded dummy between every two, tap sides' tracks apart from the vtune sides'), the bias
  capacitor, the bias rows, the ladder (one rppd string with a dummy segment at each end),
  stages s3, s2 and s1 (each offset pair common-centroid in single fingers with its two
  source tracks 1.2 um apart, its mirrors interdigitated), then the gate drivers with Cf
  and Rf next to the stages' outputs. The bandgap sits below the source resistors so that
  their channels to the stages stay short.

![kf_core](doc/layout_kf_core.png)
![kf_seg](doc/layout_kf_seg.png)

`signoff run signoff/kf_core.toml` signs both cells: DRC clean, LVS matched, extracted,
and one row each at tt, ss_cold and ff_cold. The planted layout fault (the pair's drain
tracks overlapping) is caught by LVS. A second planted layout fault, the ladder-top
capacitor back in 40 um fingers, passes signoff's DRC and is caught as LU.b by
layout/latchup.py (tests/test_latchup.py). The figures below are from that command in the CI
run of 5d2d7c4 (SIGNOFF PASS) and from its extraction.

| cell | area | devices | Magic's wiring capacitance | row |
|---|---|---|---|---|
| kf_core | 11575 um2 | 19 | 397 fF | tail current into ct (0.7 V) over the 200 uA drawn out of icore, en high: 10.85 to 11.74 (8.7 to 14.5) |
| kf_seg | 42938 um2 | 87 | 1632 fF | least gate level at vtune 1.0 V: 0.970 to 1.080 V (at least 0.9 V) |

Wiring capacitance of the nets that load the tank and the switch gates, each net's total to
every other net (Magic):

| net | kf_core | kf_seg | of which |
|---|---|---|---|
| p, n | 9.7 fF each | | 2.8 fF between p and n |
| ct | 68 fF | | mostly to the tail's own source xs and its gate line icore |
| s1a, s2a, s3a | 9.8 to 9.9 fF | | about 8 fF to the switch's b side, mostly its fingers' Metal1 strips |
| s1b, s2b, s3b | 11.5 fF | | |
| vg1, vg2, vg3 | 5.8, 9.6, 5.8 fF | 18.5, 14.5, 39.2 fF | vg2 also runs to XMrb's gate |

The benches simulate the extraction with each device's fingers merged back into the
schematic's device (`make extract`, layout/merge_fingers.py): Magic writes every finger as
a device of its own, and the kit's model then counts each finger's outer fringe
capacitance, which read the band about 7% low and ran the sweep three times slower. On
the merged extraction the drawn core carries less capacitance on p/n than the schematic's
per-device estimate, so a MIM across p/n in the top cell (XCtrim) brings the band back. It
is 10.1 fF, which also gives back what B1 no longer loads since its gates are coupled through
cmim caps, and puts 22.5 GHz far enough into s1's window for the swing there (doc/core.md).
Band edges, worst corner, against the specification's 22.5 and 25.5 GHz:

| | f(0.1 V), worst | margin | f(1.0 V), worst | margin |
|---|---|---|---|---|
| schematic, first circuit (CI run of 2026-12-22) | 21.94 GHz (ss_cold) | 2.5% | 26.26 GHz (ff_cold) | 3.0% |
| drawn core, merged extraction, with the trim (CI run of 2026-12-23) | 21.58 GHz (ss_hot) | 4.1% | 25.89 GHz (ss_hot) | 1.5% |
| the same, B1 AC-coupled, 6.0 fF trim (sweep at each corner, gear) | 21.74 GHz (ff_cold) | 3.4% | 26.04 GHz (ss_hot) | 2.1% |
| the same, 200 uA gate line, 96:10 tail, trapezoidal rule (CI run of 2026-12-23, 466b0c7) | 21.84 GHz (ff_cold) | 2.9% | 26.18 GHz (ss_hot) | 2.7% |
| second version, top-biased core, 8.3 fF trim, extracted (CI run of 2026-12-23, b2090d8) | 22.25 GHz (ff_cold) | 1.1% | 26.45 GHz (ss_hot) | 3.7% |
| second version, first drawn cut with a 6.0 fF trim, tt only: schematic / extracted (sweep runs on 5872ab6) | 21.70 / 22.59 GHz (tt) | | 26.45 / 27.77 GHz (tt) | |
| second version as signed, 8.3 fF trim: schematic (sweep at tt, ss_hot and ff_cold by hand on e0c8447's circuits) / extracted (CI run of e0c8447) | 21.31 (ff_cold) / 22.25 GHz (ff_cold) | 5.3% / 1.1% | 25.28 (ss_hot) / 26.45 GHz (ss_hot) | -0.9% / 3.7% |
| second version, 9.8 fF trim, first ladder, extracted (sweep at each corner by hand) | 22.00 GHz (ff_cold) | 2.2% | 26.03 GHz (ss_hot) | 2.1% |
| second version, ladder's bandgap, 10.1 fF trim, extracted (CI run of 79136eb) | 21.93 GHz (ff_cold) | 2.5% | 25.90 GHz (ss_hot) | 1.6% |

On the second version the extraction reads the band 4 to 5% above the schematic, because the
drawn pair and switches have less junction area than the schematic's estimate; the trim is
set for the extraction, which is what is signed, so the schematic's band top fell 0.9% under
25.5 GHz at ss_hot with the 8.3 fF trim. The noise bench's core-and-tank estimate at 10 MHz
is -113.0 dBc/Hz on the second version (CI run of 79136eb) against -112.2 on the built design (CI run of
6cde097). The 0.5 pF on ct does not improve it: on the schematic at tt (noise bench run by
hand on 6b503df) it reads -111.72 dBc/Hz with XCct and -112.15 without. This estimate takes
the noise across the tank at rest, where the tail's noise on ct is common mode, so it cannot
show the tail noise that the pair mixes around 2 f0, which is what a tail capacitor is
usually for; ngspice has no periodic noise analysis to show that.

## CI time

The CI run of 2026-12-26 on commit 5d2d7c4 (`bash .ci/run` on a clean clone, 8 cores,
nothing else running) took 49 min 37 s of wall time and 327 CPU-minutes (19515 s user and
130 s system), about 164 minutes on 2 cores, still past CI's 120-minute limit there; it
exited 0, with kemflux.toml at SIGNOFF OPEN (core_loop_gain alone) and kf_core.toml at
SIGNOFF PASS. It ran the same benches as the run below, whose shares the table gives; the
shares of this run were not measured.

The CI run of 2026-12-25 on commit 0dcea5d (`bash .ci/run` on a clean clone with a copy of
the shared folder beside it, 8 cores, nothing else running) took 62 min 28 s of wall time
and 415 CPU-minutes (24705 s user and 168 s system), over the 190 CPU-minutes budgeted for
the second version's core, so it stands in signoff/pending as ci_budget. On a 2-core
machine that is about 207 minutes, past CI's 120-minute limit there. Against the 332
CPU-minutes of 79136eb, the power-up rows add 53 (powerup_band 35, seg_ref's ten samples at
each corner 18), and the other benches took 5 to 20% longer each (fine 57 to 69), the
divider too (17 to 19), which did not change, so part of that is the machine. Each
bench's runs, from each run folder's first file to its last (eight runs sharing eight
cores, so a folder's wall time is close to its CPU time):

| bench | runs | each (min) | sum (min) | 2-core share (min) |
|---|---|---|---|---|
| sweep (4 corners, 10 mismatch samples) | 14 | 9.8 to 12.0 | 147.9 | 74.0 |
| fine (4 corners, 10 samples) | 14 | 4.2 to 6.7 | 68.8 | 34.4 |
| top | 4 | 9.7 to 15.5 | 48.6 | 24.3 |
| model | 4 | 8.4 to 11.2 | 37.7 | 18.8 |
| powerup_band (4 corners, 10 samples) | 14 | 2.2 to 2.8 | 34.8 | 17.4 |
| divider | 20 | 0.6 to 1.6 | 19.0 | 9.5 |
| seg_ref (4 corners, 10 samples at each) | 44 | 0.3 to 0.6 | 18.3 | 9.2 |
| planted faults (tank, divider, counter; the check's own time) | 3 | | 11.4 | 5.7 |
| startup | 4 | 1.8 to 3.1 | 8.8 | 4.4 |
| div_idle | 4 | 1.1 to 2.1 | 6.4 | 3.2 |
| noise | 1 | 4.7 | 4.7 | 2.4 |
| loop_gain | 4 | 0.6 to 0.9 | 3.1 | 1.5 |
| flow (the counter through ORFS, 2 threads) | 1 | 1.8 | 1.8 | 0.9 |
| seg_dc, seg_loop, counter, reset, bias_vdd, buf_cin, boost_loop | 22 | under 0.5 | about 2.2 | about 1.1 |

The sweep and the startup bench load B2 with the divider's input network, because the
idle divider's stages cost more than the oscillator per run (doc/ci_time.md, which also
has the cuts measured and dropped). That run's verdict for kemflux.toml was SIGNOFF FAIL,
and .ci/run exited 2, for one reason alone: signoff/pending still held kvco_ratio_mc, which
the run met in all ten samples (2.07 to 2.68), and signoff fails a pending row under which
nothing fails. The row is removed; everything else the run missed is on the pending list
(core_loop_gain), so the verdict is SIGNOFF OPEN with it gone. The samples differ from
earlier runs' because kf_seg's device list changed with its start-up; with the earlier
draws one sample read 3.43 (doc/failures.md). `make` stopped before kf_core.toml, which
gave SIGNOFF PASS when run by hand in the same clone. buf_tran, bias_dc, fine_tran, div_sens,
noise_offset and powerup carry no row and are run by hand (`make bench B=buf_tran`, `make
div_sens C=tt`, `make noise_offset`, `signoff sim signoff/kemflux.toml powerup --corner C
--samples 0`). The crossings run outside CI (`make crossings`, doc/crossings.md).

## Release check

`signoff run signoff/kemflux.toml --release` was last run on the built design, on a clean
clone of commit 6cde097 on 2026-12-23 (SIGNOFF FAIL, exit 1, 27 min 42 s), and has not been
run on the second version. The five rows of the specification's review that stood unmet
there (idle_lv_max, and lv_max and lv_channel_max in mission and test mode) are met on the
second version (CI run of 79136eb). What a release would still find open is the list in
signoff/pending: the core's loop gain at rest, the
third HBT /2 (a departure), review finding R-7 in part, the crossings' misses and the CI
time budget.

## Tools

- `signoff` (installed on the machine; `signoff help`) is the project's sign-off: it runs
  every bench at the specification's corners and holds each figure to its row. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
  that failed stands on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, GNU make, GNU patch (the planted
  layout fault's test), Python 3 with numpy, scipy, pytest, matplotlib and klayout (the
  latch-up check and its tests), and the EDA Python ($PYTHON_EXE) with its klayout module
  for the layout script.
- OpenVAF, which the model bench calls to compile the Verilog-A model (model/kemflux.va).
- Icarus Verilog (iverilog, vvp) and ngspice's d_cosim with its ivlng library for the
  counter's benches, and OpenROAD-flow-scripts in $FLOW_HOME (Yosys, OpenROAD, KLayout) with
  its ihp-sg13g2 platform for the counter's flow.

## Set-up

    make sim        # the main job: the mission-mode sweep at typical, and doc/sweep_tt.png
    make test       # what CI runs (.ci/run): measurement tests, then signoff run on each configuration
    make layout     # build/layout/kf_core.gds and kf_seg.gds, and their plots in doc/
    make extract    # their extraction, Magic's and with each device's fingers merged
    make crossings  # outside CI: each block's shortest bench at the range crossings, doc/crossings.md
    make datasheet  # the datasheet's plots in doc/, from a sign-off run's spec folder (SPEC=...)

`make bench B=NAME C=CORNER` runs one bench at one corner while designing.

## Layout of the repository

- `ip/` one block a file, hand-written SPICE: kf_tank, kf_core, kf_seg, kf_buf, kf_bias,
  kf_latch_hbt, kf_latch_cml, kf_lvl, kf_cml2cmos and the parents kf_div2_hbt, kf_div2_cml,
  kf_div, kf_osc (the mission-mode oscillator's wiring, written once: the blocks, the enable
  resistor, the trim and the estimated wire loads cw_*) and kemflux (the top: kf_osc and
  kf_div). The whole-IP benches instantiate kf_osc (doc/benches.md).
- `layout/` the script that draws kf_core and kf_seg (kf_core.py), the latch-up reach check
  that `make layout` runs on them (latchup.py), and the script that merges the fingers of
  their extraction (merge_fingers.py).
- `model/` the Verilog-A model (kemflux.va); the datasheet describes it and its accuracy.
- `rtl/` the test-mode counter (kf_counter.sv); `flow/` the script that takes it through the
  stock OpenROAD flow and times it at the slow and fast corners.
- `benches/` plain ngspice decks run through signoff; `meas/` the measurement code (Python,
  numpy and scipy) that the benches' post scripts use; `tests/` its tests, with the inputs
  that the project writes in `tests/cases/`.
- `signoff/` the configuration (`kemflux.toml` and its parts), the specification's locked
  limits (`kemflux.limits.toml`, a copy that is never edited here) and `pending`, the list of
  what is not met or not built yet, which CI prints.
- `doc/` the datasheet (datasheet.md), the testbenches (benches.md), the segmenter's design
  notes (segmenter.md), the review table (design_review.rst), the design failures met
  (failures.md), the CI-time record, the crossings, and the plots.
