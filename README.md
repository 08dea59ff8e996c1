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
estimated wire loads, and no block is drawn or extracted yet. No figure comes from a model.
Runs: the CI run (`make test`, which runs `signoff run signoff/kemflux.toml`) of
CI_DATE, whose table is left in build/signoff/kemflux/spec/table.md.

RESULTS_TABLE

The sweep at typical (`make sim`): frequency, tuning gain, core swing and the three gate
drives against vtune; s1, s2 and s3 take over in that order.

![sweep at typical](docs/sweep_tt.png)

What is not met or not built yet stands in signoff/pending, which CI prints: the
Verilog-A model, the test-mode counter with its reset test and flow, the drawn and extracted
core, three of the four planted faults, the crossings outside CI, and the rows listed there
with their best figures.

## CI time

CI_TIME

## Tools

- `signoff` (installed on the machine; `signoff help`) is the project's sign-off: it runs
  every bench at the specification's corners and holds each figure to its row. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
  that failed stands on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, GNU make, Python 3 with numpy, scipy,
  pytest and matplotlib.

## Set-up

    make sim        # the main job: the mission-mode sweep at typical, and docs/sweep_tt.png
    make test       # what CI runs (.ci/run): measurement tests, then signoff run on each configuration

`make bench B=NAME C=CORNER` runs one bench at one corner while designing.

## Layout of the repository

- `ip/` one block a file, hand-written SPICE: kf_tank, kf_core, kf_seg, kf_buf, kf_bias,
  kf_latch_hbt, kf_latch_cml, kf_lvl, kf_cml2cmos and the parents kf_div2_hbt, kf_div2_cml,
  kf_div and kemflux (the top, with the estimated wire loads cw_*).
- `benches/` plain ngspice decks run through signoff; `meas/` the measurement code (Python,
  numpy and scipy) that the benches' post scripts use; `tests/` its tests, with the inputs
  that the project writes in `tests/cases/`.
- `signoff/` the configuration (`kemflux.toml` and its parts), the specification's locked
  limits (`kemflux.limits.toml`, a copy that is never edited here) and `pending`, the list of
  what is not met or not built yet, which CI prints.
- `docs/` the review table (review.md), the design failures met (failures.md) and the plots;
  `doc/design_review.rst` the cases of the second review of the plan.
