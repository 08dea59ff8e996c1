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
 en -------+  |  |        | tail,   |        | p/n (8.3 fF trim MIM across them)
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
the CI run of 2026-12-23 on commit b2090d8, the second version's core (`bash .ci/run` on a
clean clone, which runs `make test`), read from its run folders in
build/signoff/kemflux/spec; the rows not listed (power, divider, counter, flow and the
project's own) are in that run's table.md. The transient benches use the trapezoidal
rule (doc/ci_time.md has why).

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| f at vtune 0.1 V (coverage_low) | <= 22.5 GHz | 22.11 | 21.98 | 22.00 | 22.25 | met |
| f at vtune 1.0 V (coverage_high) | >= 25.5 GHz | 27.06 | 26.45 | 26.83 | 27.44 | met |
| tuning gain, largest over smallest (kvco_ratio) | <= 3 | 2.06 | 2.07 | 2.00 | 2.38 | met |
| core swing, peak differential, in band | 0.4 to 0.9 V | 0.72 to 0.86 | 0.55 to 0.79 | 0.64 to 0.78 | 0.81 to 0.87 | met |
| LO at the mixer, test mode, least of three tunings (function) | >= 300 mV | 495 | 376 | 463 | 543 | met |
| f_LO / f_div - 128, largest (count) | <= 0.1 | 0.0052 | 0.0155 | 0.0082 | 0.0037 | met |
| start-up t90, worst tuning (startup) | <= 3 ns | 1.12 | 1.71 | 2.13 | 0.96 | met |
| model against the transistors, worst of 19 tuning levels (model) | <= 1 % | 0.113 | 0.075 | 0.161 | 0.232 | met |
| phase noise at 10 MHz, core and tank, Leeson estimate (stretch) | <= -110 dBc/Hz | -112.9 (an estimate) | | | | met (stretch) |

Four planted faults stand in the configuration, each a patch applied to a copy, and the CI
run caught each: the CML /2's slave clocked like its master (divider_ratio_tt), K1 of the
tank entered as 0.043 (model_f_high_tt, the model's f(1.0 V) at tt), the pair's drain
tracks overlapping in the layout (LVS of kf_core), and the counter's window cut to 99
reference periods (counter).

The startup bench starts the oscillator from a noise current of the density that .noise
gives across the tank, injected as 29 tones, and takes the later of the core's and the LO's
t90 at both tuning ends and at the lowest-Q tuning; the lowest-Q point is the latest at
every corner but ss_cold, where the LO at vtune 1.0 V is. The segmenter's own FM noise, stated apart from the core's Leeson estimate, is
-83.3 dBc/Hz at 10 MHz (an estimate), so the total is set by the segmenter; it is printed as
a stretch row and gates nothing.

The project's own rows (doc/design_review.rst): B1's input 7.5 to 7.9 fF per side on the
tank (<= 15); segmenter on-level >= 0.92 V and off-level 0.18 V at ff_cold; the pair's Vds
and Vgd from the en edge at most 1.14 V in the sweep and 1.12 V in the start-ups; least rise
over 5 mV steps (.ac) 0.79 MHz at worst, 1.37 MHz under mismatch; the core's boost loop 0.20
to 0.25 (<= 0.25); the divider's HBT tails at least 1.12 mA. Open, against the project's
1.32 V: lv devices of the divider 1.353 V at ff_cold; between the gate, drain and source of
every lv device of the IP 1.16 to 1.23 V at tt and the slow corners but 1.346 V at ff_cold,
where vdd itself is 1.32 V and the buffer's enable line ens carries its tail switches'
ripple; and up to 1.84 V against the substrate (the tank nodes, which swing above vdd).

The sweep at typical on the drawn core (`make sim` makes it; this one is from the CI
run's data): frequency, tuning gain, core swing and the three gate drives against vtune.
At tt the band from 22.5 to 25.5 GHz spans vtune 0.23 to 0.68 V.

![sweep at typical](doc/sweep_tt.png)

What is not met stands in signoff/pending, which CI prints, with its best figure: the
voltage rows above, the third HBT /2 (a departure), the part of review finding R-7 still
open, and the crossings' misses.

## Drawn core and segmenter

kf_core and kf_seg are drawn by layout/kf_core.py, a klayout.db script that places the kit's
PCells (SG13_dev) in hand-ordered rows. Every device's w, l and finger count is read from
its schematic by instance name when the script runs, so a resize needs no edit; a device
added to or removed from a schematic stops the script with the names. Each MOS row carries
its gates on Metal2 tracks above the active, its drains on tracks over it, its sources on
tracks below and a substrate or well tie along its whole length; Metal3 channels beside
the rows join the tracks of a net, and the ports are labelled on them.

- kf_core, from the bottom: the enable inverter (XMi2, then XMi1), the enable switch in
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
- kf_seg, from the bottom: the pairs' source resistors (each pair side by side, a grounded
  dummy between every two, tap sides' tracks apart from the vtune sides'), the bias
  capacitor, the bias rows, the ladder (one rppd string with a dummy segment at each end),
  stages s3, s2 and s1 (each offset pair common-centroid in single fingers, its mirrors
  interdigitated), then the gate drivers with Cf and Rf next to the stages' outputs.

![kf_core](doc/layout_kf_core.png)
![kf_seg](doc/layout_kf_seg.png)

`signoff run signoff/kf_core.toml` signs both cells: DRC clean, LVS matched, extracted,
and one row each at tt, ss_cold and ff_cold. The planted layout fault (the pair's drain
tracks overlapping) is caught by LVS. The figures below are from that command on commit
b2090d8 (the second-version core) and from its extraction; kf_seg's are unchanged.

| cell | area | devices | Magic's wiring capacitance | row |
|---|---|---|---|---|
| kf_core | 11531 um2 | 18 | 394 fF | tail current into ct (0.7 V) over the 200 uA drawn out of icore, en high: 10.85 to 11.74 (8.7 to 14.5) |
| kf_seg | 19937 um2 | 60 | 770 fF | least gate level at vtune 1.0 V: 0.917 to 0.954 V (at least 0.9 V) |

Wiring capacitance of the nets that load the tank and the switch gates, each net's total to
every other net (Magic):

| net | kf_core | kf_seg | of which |
|---|---|---|---|
| p, n | 9.7 fF each | | 2.8 fF between p and n |
| ct | 68 fF | | mostly to the tail's own source xs and its gate line icore |
| s1a, s2a, s3a | 9.8 to 9.9 fF | | about 8 fF to the switch's b side, mostly its fingers' Metal1 strips |
| s1b, s2b, s3b | 11.5 fF | | |
| vg1, vg2, vg3 | 5.8, 9.6, 5.8 fF | 18.5, 14.5, 37.9 fF | vg2 also runs to XMrb's gate |

The benches simulate the extraction with each device's fingers merged back into the
schematic's device (`make extract`, layout/merge_fingers.py): Magic writes every finger as
a device of its own, and the kit's model then counts each finger's outer fringe
capacitance, which read the band about 7% low and ran the sweep three times slower. On
the merged extraction the drawn core carries less capacitance on p/n than the schematic's
per-device estimate, so a MIM across p/n in the top cell (XCtrim) brings the band back. It
is 6.0 fF, because it also gives back what B1 no longer loads since its gates are coupled
through cmim caps. Band edges, worst corner, against the specification's 22.5 and 25.5 GHz:

| | f(0.1 V), worst | margin | f(1.0 V), worst | margin |
|---|---|---|---|---|
| schematic, first circuit (CI run of 2026-12-22) | 21.94 GHz (ss_cold) | 2.5% | 26.26 GHz (ff_cold) | 3.0% |
| drawn core, merged extraction, with the trim (CI run of 2026-12-23) | 21.58 GHz (ss_hot) | 4.1% | 25.89 GHz (ss_hot) | 1.5% |
| the same, B1 AC-coupled, 6.0 fF trim (sweep at each corner, gear) | 21.74 GHz (ff_cold) | 3.4% | 26.04 GHz (ss_hot) | 2.1% |
| the same, 200 uA gate line, 96:10 tail, trapezoidal rule (CI run of 2026-12-23, 466b0c7) | 21.84 GHz (ff_cold) | 2.9% | 26.18 GHz (ss_hot) | 2.7% |
| second version, top-biased core, 8.3 fF trim, extracted (CI run of 2026-12-23, b2090d8) | 22.25 GHz (ff_cold) | 1.1% | 26.45 GHz (ss_hot) | 3.7% |
| second version, first drawn cut with a 6.0 fF trim, tt only: schematic / extracted (sweep runs on 5872ab6) | 21.70 / 22.59 GHz (tt) | | 26.45 / 27.77 GHz (tt) | |

On the second version the extraction reads the band 4 to 5% above the schematic, because the
drawn pair and switches have less junction area than the schematic's estimate; no schematic
sweep of the final trim was run. The noise bench's core-and-tank estimate at 10 MHz is
-112.9 dBc/Hz on the second version (CI run of b2090d8) against -112.2 on the built design
(CI run of 6cde097); the run that would separate what the 0.5 pF on ct does was started
without XCct but stopped unfinished, so its share is not known.

## CI time

The CI run of 2026-12-23 on commit b2090d8 (the second version's core; `bash .ci/run` on a
clean clone, 8 cores, with other simulations sharing the machine) passed in 38 min 43 s of
wall time and took 251 CPU-minutes (14940 s user, 114 s system). That is over the 190
CPU-minutes budgeted, and about 125 minutes on a 2-core machine, past CI's 120-minute limit
there; it stands in signoff/pending as ci_budget. Each bench's share was not measured for
that run. The table below is the built design's, before the second version.


The CI run of 2026-12-23 on commit 6cde097 (`bash .ci/run` on a clean clone, 8 cores, `make
test`) took 26 min 5 s of wall time and 170 CPU-minutes (user and system time of the whole
run), within the 180 CPU-minutes budgeted with the model and the logic. On a 2-core machine
that is about 85 minutes, within CI's 120-minute limit. The CI run of 627eb0c, with the same
benches, took 180.5 CPU-minutes (27 min 21 s), 0.5 over the budget, so it
stands in signoff/pending as ci_budget. Each bench's runs, from the run
folders' times (runs share the cores, so a run's wall time grows with the load; the run
folders and the faults add up to 170 minutes):

| bench | runs | each (min) | sum (min) | 2-core share (min) |
|---|---|---|---|---|
| sweep (4 corners, 10 mismatch samples) | 14 | 5.4 to 8.0 | 82 | 41 |
| top | 4 | 4.8 to 7.6 | 24 | 12 |
| fine (4 corners, 10 samples) | 14 | 1.1 to 1.4 | 17 | 8.5 |
| model | 4 | 2.8 to 4.2 | 13.3 | 6.7 |
| divider | 20 | 0.5 to 1.0 | 12.6 | 6.3 |
| startup | 4 | 1.6 to 2.5 | 7.9 | 4 |
| planted faults (tank 4.7, divider 0.5, counter 0.4) | 3 | 0.4 to 4.7 | 5.5 | 2.8 |
| div_idle | 4 | 0.8 to 1.3 | 3.9 | 2 |
| noise | 1 | 2.2 | 2.2 | 1.1 |
| flow (the counter through ORFS, 2 threads) | 1 | 1.1 | 1.1 | 0.6 |
| counter, reset | 2 | 0.4, under 0.1 | 0.4 | 0.2 |
| seg_dc, seg_loop, buf_cin, boost_loop, kf_core.toml | 26 | under 0.2 | under 1 | under 1 |

Before the model and the logic came in, the same benches took 169 CPU-minutes on 466b0c7
and 153 on c28f1d4, against the 150 that the design review asked for (R-9); in the run on
6cde097 they took 150. The cuts measured before they were made, and those dropped, are in
doc/ci_time.md. buf_tran, bias_dc, fine_tran, div_sens and noise_offset carry no row and are
run by hand (`make bench B=buf_tran`, `make div_sens C=tt`, `make noise_offset`). The
crossings run outside CI (`make crossings`, doc/crossings.md).

## Release check

`signoff run signoff/kemflux.toml --release` was last run on the built design before its
second version, on a clean clone of commit 6cde097 after its CI run, on 2026-12-23, and has
not been run on the second version: SIGNOFF FAIL kemflux,
exit 1, 27 min 42 s. A release allows nothing open, and five rows of the specification stand
unmet there, each in signoff/pending with its best figure and reason:

| row | limit | best figure | why it stands |
|---|---|---|---|
| idle_lv_max | <= 1.32 V | 1.353 V at ff_cold, vtest 2.625 V | the divider's CML outputs overshoot the rails on their edges; three recorded attempts (1.336, 1.329, 1.321 V, doc/failures.md) |
| lv_channel_max_mission | <= 1.32 V | 1.346 V at ff_cold | the buffer's enable line ens carries its tail switches' ripple where vdd itself is 1.32 V |
| lv_channel_max_test | <= 1.32 V | 1.345 V at ff_cold | as above, in test mode |
| lv_max_mission | <= 1.32 V | 1.56 to 1.84 V over the corners | the tank nodes swing above vdd against the substrate; no sizing meets it with the primary's centre tap at vdd |
| lv_max_test | <= 1.32 V | 1.56 to 1.84 V | as above, in test mode |

Every other row passed, and so did the three planted faults of that configuration. The
departure of the third HBT /2, review finding R-7 in part and the crossings' misses stand
open beside them as the project's own items.

## Tools

- `signoff` (installed on the machine; `signoff help`) is the project's sign-off: it runs
  every bench at the specification's corners and holds each figure to its row. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
  that failed stands on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, GNU make, Python 3 with numpy, scipy,
  pytest and matplotlib, and the EDA Python ($PYTHON_EXE) with its klayout module for the
  layout script.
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
- `layout/` the script that draws kf_core and kf_seg (kf_core.py) and the one that merges
  the fingers of their extraction (merge_fingers.py).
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
