# Kemflux

Kemflux is a varactor-less K-band LO oscillator for a point-to-point radio on IHP SG13G2.
A cross-coupled NMOS core sits on a split transformer whose three secondaries are shorted,
one at a time, by sg13_lv NMOS variable resistors; a segmenter turns one tuning voltage
(0.1 to 1.0 V) into the three gate drives, so the frequency rises through 22.5 to 25.5 GHz
with no varactor and no band switch. A three-stage CML buffer drives the mixer, and a
divide-by-128 gives the production tester the frequency at about 190 MHz.

```
              vdd (primary centre tap)
                 |
 vtune --[kf_seg]--vg1,vg2,vg3--+      +------------+
 0.1..1.0 V   rppd ladder       |      |  kf_tank   |  split transformer:
                          +-----v---+  |  primary   |  primary + s1 s2 s3,
 ibias --[kf_bias]-icore->| kf_core |==|  s1 s2 s3  |  Q = 10 coils
 100 uA    |  |  |        | pair,   |  +-----+------+
 en -------+  |  |        | tail,   |        | p/n
 test_en -----+  |        | 3 switches       v
                 |        +---------+  [kf_buf: B1 > B2 > B3] ==> lop/lon (mixer, 40 fF/side)
                 | ibuf, iseg                  |
                 +-- idiv (test mode only)     | B2, AC-coupled
                                               v
               vtest (2.5 V test supply) -> [kf_div: HBT /2, HBT /2, kf_lvl,
                                              5 x CML /2, kf_cml2cmos] --> div_out = f/128
```

## Results

All figures are from the schematic: every block is transistors, with junction areas and
estimated wire loads. kf_core and kf_seg are drawn (next section) but not yet simulated in
the whole IP. No figure comes from a model.
Runs: the CI run (`make test`, which runs `signoff run signoff/kemflux.toml`) of
2026-12-22 (schematic), whose table is left in build/signoff/kemflux/spec/table.md.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| f at vtune 0.1 V (coverage_low) | <= 22.5 GHz | 21.60 | 21.92 | 21.94 | 21.20 | met |
| f at vtune 1.0 V (coverage_high) | >= 25.5 GHz | 26.62 | 26.47 | 26.57 | 26.26 | met |
| least rise between 50 mV steps (monotonic) | >= 0 MHz | 18.8 | 16.9 | 7.5 | 12.0 | met |
| tuning gain, largest over smallest (kvco_ratio) | <= 3 | 1.87 | 1.90 | 2.66 | 2.52 | met |
| core swing, peak differential, in band | 0.4 to 0.9 V | 0.63 to 0.81 | 0.43 to 0.71 | 0.51 to 0.68 | 0.77 to 0.89 | met |
| mission-mode power (power) | <= 30 mW | 20.5 | | | | met |
| LO at the mixer, test mode, least of three tunings (function) | >= 300 mV | 514 | 420 | 454 | 561 | met |
| f_LO / f_div - 128, largest (count) | <= 0.1 | 0.002 | 0.004 | 0.0002 | 0.0008 | met |
| start-up t90, worst tuning (startup) | <= 3 ns | 0.37 | 0.56 | 0.44 | 0.29 | met |
| divider ratio, 22/24/26 GHz, vtest 2.375 V | 127.9 to 128.1 | 128.00 | 128.00 | 128.00 | 128.00 | met |
| HBT Vce, vtest 2.625 V (hbt_vce) | <= 1.5 V | worst 1.315 over the corners | | | | met |
| coverage, monotonic under mismatch (10 samples at tt) | as above | 21.84 / 26.43 GHz worst; least rise 13.7 MHz | | | | met |
| kvco_ratio under mismatch (10 samples at tt) | <= 3 | 1.77 to 3.30 (2 of 10 over) | | | | pending |
| phase noise at 10 MHz, Leeson estimate from .noise (stretch) | <= -110 dBc/Hz | -111.05 (an estimate) | | | | met (stretch) |
| model, counter, reset, route, slack | | not built | | | | pending |

The project's own rows (docs/review.md, doc/design_review.rst): B1's input 12.2 to 14.6 fF
per side (<= 15); segmenter on-level >= 0.91 V and off-level 0.15 V at ff_cold; s2's
drive slope >= 51 uA/V; gate drivers' phase margin 86 to 88 degrees; core pair Vds <= 1.17 V;
least rise over 5 mV steps (.ac) 0.6 to 2.2 MHz at the corners, but below 0 in 4 of 10
mismatch samples (pending); divider idle HBT Vce <= 1.36 V; lv devices of the divider
1.349 V at ff_cold against 1.32 V (pending).

The sweep at typical (`make sim`): frequency, tuning gain, core swing and the three gate
drives against vtune; s1, s2 and s3 take over in that order.

![sweep at typical](doc/sweep_tt.png)

What is not met or not built yet stands in signoff/pending, which CI prints: the
Verilog-A model, the test-mode counter with its reset test and flow, the drawn and extracted
core, three of the four planted faults, the crossings outside CI, and the rows listed there
with their best figures.

## Drawn core and segmenter

kf_core and kf_seg are drawn by layout/kf_core.py, a klayout.db script that places the kit's
PCells (SG13_dev) in hand-ordered rows. Every device's w, l and finger count is read from
its schematic by instance name when the script runs, so a resize needs no edit; a device
added to or removed from a schematic stops the script with the names. Each MOS row carries
its gates on Metal2 tracks above the active, its drains on tracks over it, its sources on
tracks below and a substrate or well tie along its whole length; Metal3 channels beside
the rows join the tracks of a net, and the ports are labelled on them.

- kf_core, from the bottom: the boost mirror (XMpb, XMpo interdigitated), the tail mirror
  in two rows of 27-finger blocks with the reference's five fingers and XMcap in the middle
  of the rows, the enable switch with XMrb, the pair, and the three switches (s1 nearest
  the pair, each centred on the cell's axis with its a side to the left and its b side to
  the right). The pair is two rows, each one active whose fingers run ABBA... with a dummy
  at each end; the upper row is the lower one turned by 180 degrees with XMa and XMb
  exchanged, so the pair is common-centroid and n's routes are p's turned about its centre.
- kf_seg, from the bottom: the pairs' source resistors (each pair side by side), the bias
  capacitor, the bias rows, the ladder (one rppd string with a dummy segment at each end),
  stages s3, s2 and s1 (each offset pair common-centroid in single fingers, its mirrors
  interdigitated), then the gate drivers with Cf and Rf next to the stages' outputs.

![kf_core](doc/layout_kf_core.png)
![kf_seg](doc/layout_kf_seg.png)

`signoff run signoff/kf_core.toml` signs both cells: DRC clean, LVS matched (12 and 60
devices), extracted, and one row each at tt, ss_cold and ff_cold. The planted layout fault
(the pair's drain tracks overlapping) is caught by LVS.

| cell | area | Magic's wiring capacitance | row |
|---|---|---|---|
| kf_core | 3129 um2 | 195 fF | tail current over icore, en high: 16.7 to 21.8 over the corners (15 to 25) |
| kf_seg | 15311 um2 | 648 fF | least gate level at vtune 1.0 V: 0.977 V at ss_cold (at least 0.9 V) |

Wiring capacitance of the nets that load the tank and the switch gates, each net's total
to every other net (Magic):

| net | kf_core | kf_seg | of which |
|---|---|---|---|
| p, n | 9.5 fF each | | 2.8 fF between p and n |
| s1a, s2a, s3a | 9.9 fF each | | 8.1 fF to the switch's b side, mostly its 28 fingers' Metal1 strips |
| s1b, s2b, s3b | 11.5 fF each | | |
| vg1, vg2, vg3 | 5.8, 11.5, 5.7 fF | 20.0, 14.4, 35.5 fF | 10.5 fF between vg1 and vg3 in kf_seg |

The drawn cells are not yet simulated in the whole IP. Magic writes each gate finger as a
device of its own, and on that netlist the sweep at tt read 20.19 to 24.83 GHz and took 27
min; with each device's fingers merged back (`make extract`) it read 22.53 to 28.00 GHz in
10.5 min, against 21.60 to 26.62 GHz in 9 min on the schematic. The two differ by how the kit's
model counts fringe capacitance per finger; doc/failures.md has the figures, and the tank
is to be re-centred once the representation is chosen.

## CI time

The CI run of 2026-12-22 (`bash .ci/run` on a clean clone, 8 cores, `make test`) took
28 min 57 s of wall time and 221 CPU-minutes; `signoff run`'s spec check took 1627 s and
the planted fault 98 s. Each bench's runs, from the run folders' times (runs share the 8
cores, so a run's wall time grows with the load):

| bench | runs | each (min) | sum (CPU-min) |
|---|---|---|---|
| sweep (4 corners, 10 mismatch samples) | 14 | 7.7 to 13.9 | 133 |
| top | 4 | 9.0 to 15.5 | 46 |
| divider | 20 | 0.6 to 1.1 | 15 |
| startup | 4 | 2.7 to 3.9 | 13 |
| div_idle | 4 | 0.8 to 1.3 | 4 |
| fine (4 corners, 10 samples) | 14 | 0.1 | 1 |
| noise, seg_dc, seg_loop, buf_cin | 13 | under 0.8 | 1.3 |

A second CI run on a clean clone, after the pending list was completed, took 26 min 56 s
and ended SIGNOFF OPEN (exit 0). buf_tran and bias_dc carry no row and are run by hand (`make bench B=buf_tran`).

## Tools

- `signoff` (installed on the machine; `signoff help`) is the project's sign-off: it runs
  every bench at the specification's corners and holds each figure to its row. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
  that failed stands on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, GNU make, Python 3 with numpy, scipy,
  pytest and matplotlib.

## Set-up

    make sim        # the main job: the mission-mode sweep at typical, and doc/sweep_tt.png
    make test       # what CI runs (.ci/run): measurement tests, then signoff run on each configuration
    make layout     # build/layout/kf_core.gds and kf_seg.gds, and their plots in doc/
    make extract    # their extraction, Magic's and with each device's fingers merged

`make bench B=NAME C=CORNER` runs one bench at one corner while designing.

## Layout of the repository

- `ip/` one block a file, hand-written SPICE: kf_tank, kf_core, kf_seg, kf_buf, kf_bias,
  kf_latch_hbt, kf_latch_cml, kf_lvl, kf_cml2cmos and the parents kf_div2_hbt, kf_div2_cml,
  kf_div and kemflux (the top, with the estimated wire loads cw_*).
- `layout/` the script that draws kf_core and kf_seg (kf_core.py) and the one that merges
  the fingers of their extraction (merge_fingers.py).
- `benches/` plain ngspice decks run through signoff; `meas/` the measurement code (Python,
  numpy and scipy) that the benches' post scripts use; `tests/` its tests, with the inputs
  that the project writes in `tests/cases/`.
- `signoff/` the configuration (`kemflux.toml` and its parts), the specification's locked
  limits (`kemflux.limits.toml`, a copy that is never edited here) and `pending`, the list of
  what is not met or not built yet, which CI prints.
- `docs/` the review table (review.md), the design failures met (failures.md) and the plots;
  `doc/design_review.rst` the cases of the second review of the plan.
