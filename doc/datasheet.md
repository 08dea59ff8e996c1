# Kemflux datasheet

Kemflux is a K-band LO oscillator for a point-to-point radio on IHP SG13G2. It has no
varactor. One tuning voltage, vtune, moves the frequency from below 22.5 GHz to above
25.5 GHz at every corner, rising monotonically and with a tuning gain flat enough for one
PLL loop filter. A CML buffer drives the mixer, and in test mode a divide-by-128 gives the
production tester the frequency at about 190 MHz, which the counter turns into a number.

The tank is a split transformer. A primary carries the oscillation, and three secondaries of
unequal coupling sit under it, each shorted by an sg13_lv NMOS used as a variable resistor.
When a switch goes from open to short, its secondary's reflected impedance lowers the
primary's inductance, so the frequency rises. The segmenter turns vtune into three gate
drives that close the switches one at a time, the largest-range secondary (s1) first and the
smallest (s3) last, so that the tank's Q stays highest at the top of the band, where it
matters most. Each secondary takes over from the last without a band switch. At tt the band
from 22.5 to 25.5 GHz spans vtune 0.23 to 0.69 V, and at the other corners it starts between
0.21 and 0.27 V and ends between 0.67 and 0.72 V (read between the sweep's 50 mV levels).

```
 vtune --[kf_seg]--vg1,vg2,vg3--+      +------------+
 0.1..1.0 V                     |      |  kf_tank   |
                          +-----v---+  |  primary   |
 ibias --[kf_bias]-icore->| kf_core |==|  s1 s2 s3  |
 100 uA    |  |  |        +---------+  +-----+------+
 en -------+  |  |                           | p/n
 test_en -----+  |                           v
                 | ibuf, iseg          [kf_buf: B1 > B2 > B3] ==> lop/lon (mixer)
                 +-- idiv (test mode)        | B2, AC-coupled
                                             v
               vtest -----------------> [kf_div: /128] --> div_out
```

## Blocks

**kf_tank** is a lumped model of the transformer, since the kit has no inductor model. The
primary is 1.0 nH differential with its centre tap at vdd, and each secondary is 0.40 nH with
coupling 0.43, 0.32 and 0.24 to the primary (s1, s2, s3) and 0.04 between secondaries. Every
coil has Q = 10 at 24 GHz. The secondaries' common centre tap is at vss, so every switch sits
at 0 V DC. The technique follows "Magnetic-Tuning Millimeter-Wave CMOS Oscillators" (Liu,
Huang, Yin, Luong), sections III.A and IV.

**kf_core** is a cross-coupled sg13_lv NMOS pair (24u / 0.13u each) with a 96:10 tail mirror
that copies kf_bias's 200 uA to about 1.9 mA. The mirror's gate stays biased while vdd is up,
and en only closes a series switch under the mirror, so enabling the core recharges no large
gate line and start-up is the growth of the oscillation alone. A capped boost adds up to a
quarter of the tail current from mid-band up, where the loaded tank's Q is least. The cell
also holds the three tuning switches (70u / 0.13u, 28 fingers). kf_core is drawn
(layout/kf_core.py), and every bench simulates its extraction.

**kf_seg** turns vtune into the gate drives vg1, vg2 and vg3. A copy of iseg runs through one
rppd ladder, whose taps move with the resistor corner as vtune's windows must. Each stage is
a source-degenerated pseudo-differential pair between vtune and its tap, summed into a
shunt-feedback gate driver whose NMOS has the switch's length, so that each drive is
referenced to the switch's threshold at every corner. Inside its window a drive runs from
about 40 mV to 390 mV above the switch's threshold, where nearly all of that secondary's
tuning lies, then on to its on-level. Each window overlaps the next by a quarter to a third. vtune reaches gates only, so the loop filter sees no DC load.
kf_seg is drawn too, and simulated from its extraction.

**kf_buf** has three CML stages. B1 is an sg13_lv pair whose gates are coupled to the tank
through small MIM caps, so it puts about 7.6 fF per side on p/n. B2 and B3 are npn13G2 pairs,
since lv stages could not give enough gain at 26 GHz. B2 also drives the divider through AC
coupling, and B3 drives the mixer's 40 fF per side. Like the core, each stage's tail is a
biased mirror under a series enable switch.

**kf_bias** mirrors the 100 uA that flows into ibias to every block. icore (200 uA), ibuf and
iseg are sourced whenever vdd is up, and idiv only while test_en is high.

**kf_div** divides by 128 on the 2.5 V test supply. Its input is AC-coupled from B2, never
from the tank or the mixer line, so test_en moves neither the tank nor the LO's load. Three
npn13G2 series-gated /2 stages run on vtest with sg13_hv tails, then kf_lvl re-biases the
signal into the vdd domain, four sg13_lv CML /2 stages follow, and kf_cml2cmos gives a
rail-to-rail div_out. The specification names two HBT stages. The third is a departure,
because no sg13_lv CML /2 toggled at 6.5 GHz at ss_cold and 1.08 V. With test_en low every
tail of the divider is off and no HBT carries current.

The top cell, ip/kemflux.spice, joins the blocks with estimated wire loads (named cw_*) and a
6.0 fF MIM across p/n (XCtrim) that centres the band on the drawn core. The blocks other than
kf_core and kf_seg are schematics.

## Pins

| pin | direction | domain | what |
|---|---|---|---|
| vdd | supply | main | 1.08 to 1.32 V |
| vss | supply | | ground and substrate |
| vtest | supply | test | 2.375 to 2.625 V, the divider's supply in test mode, and may stay up in mission mode |
| vtune | analog input | vdd | tuning voltage, 0.1 to 1.0 V, from the PLL loop filter (drives gates only) |
| ibias | analog input | vdd | 100 uA reference current flowing into the pin |
| en | digital input | vdd | CMOS enable of the core and the buffer |
| test_en | digital input | vdd | CMOS enable of the divider |
| lop, lon | analog output | vdd | differential LO to the mixer |
| div_out | digital output | vdd | CMOS, f_LO / 128 in test mode (176 to 199 MHz across the band) |

## Operating conditions

| quantity | range | note |
|---|---|---|
| vdd | 1.08 to 1.32 V | 1.2 V at tt |
| vtest | 2.375 to 2.625 V | follows vdd to its own limit at the corners (2.5 V at tt) |
| temperature | -40 to 85 C | corners tt 27 C, ss_hot 85 C, ss_cold -40 C, ff_cold -40 C |
| ibias | 100 uA | into the pin, from the bench |
| vtune | 0.1 to 1.0 V | through the loop filter (2 kohm in every bench) |
| load on lop, lon | 40 fF per side | the mixer, plus about 6 fF of wire |
| load on div_out | one CMOS gate | 5 fF in the top bench |

The corners pair the process with the passives: ss_hot and ss_cold use the worst-case
resistors, capacitors and HBTs, ff_cold the best case.

## Modes

| en | test_en | state |
|---|---|---|
| 0 | 0 | off. The core's and the buffer's tails are off, the segmenter and the bias run, lop and lon sit at vdd |
| 1 | 0 | mission. The LO drives the mixer. The divider's tails are off, but its input coupling still loads B2 |
| 1 | 1 | test. The LO and div_out run together, and the counter reads f from div_out |
| 0 | 1 | the divider is on with no input and may free-run. div_out is not read |

The divider's bias lines take about 20 ns to come on after test_en rises, so the tester sets
test mode before it reads.

## Electrical characteristics

Every figure below comes from the CI run of c28f1d4 (`bash .ci/run` on a clean clone,
2026-12-23), which runs `signoff run signoff/kemflux.toml`. The table it left is
build/signoff/kemflux/spec/table.md, with every row at every corner in values.csv beside it.
The column "netlist" gives what was simulated. "Extracted" means kf_core and kf_seg from
their layout's extraction with the other blocks as schematics, and "schematic" means
schematics only. No figure comes from a model yet. The verdict of that run is SIGNOFF OPEN,
because the rows in "Not met" below stand on the pending list.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | bench |
|---|---|---|---|---|---|---|---|
| frequency at vtune 0.1 V (coverage_low) | at most 22.5 GHz | 21.84 | 21.81 | 21.77 | 21.84 | extracted | sweep |
| frequency at vtune 1.0 V (coverage_high) | at least 25.5 GHz | 26.57 | 26.18 | 26.25 | 26.66 | extracted | sweep |
| least rise between adjacent 50 mV levels (monotonic) | at least 0 MHz | 27.96 | 21.67 | 13.36 | 26.13 | extracted | sweep |
| tuning gain, largest over smallest, in band (kvco_ratio) | at most 3 | 2.33 | 2.11 | 2.19 | 2.60 | extracted | sweep |
| coverage_low under mismatch, 10 samples | at most 22.5 GHz | 21.77 to 21.93 | | | | extracted | sweep |
| coverage_high under mismatch, 10 samples | at least 25.5 GHz | 26.50 to 26.70 | | | | extracted | sweep |
| monotonic under mismatch, least of 10 samples | at least 0 MHz | 23.35 | | | | extracted | sweep |
| kvco_ratio under mismatch, 10 samples | at most 3 | 1.87 to 2.77 | | | | extracted | sweep |
| core swing, peak differential, least in band (swing_min) | at least 0.4 V | 0.670 | 0.491 | 0.566 | 0.805 | extracted | sweep |
| core swing, peak differential, greatest in band (swing_max) | at most 0.9 V | 0.808 | 0.695 | 0.720 | 0.885 | extracted | sweep |
| mission-mode power, test path off (power) | at most 30 mW at tt | 20.52 | (15.42) | (15.10) | (26.37) | extracted | sweep |
| start-up, en to 90% of settled swing, worst tuning (startup) | at most 3 ns | 1.40 | 2.01 | 1.95 | 1.13 | extracted | startup |
| LO at the mixer, test mode, least of three tunings (function, function_tt) | at least 300 mV | 499.6 | 370.4 | 448.3 | 554.9 | extracted | top |
| largest \|f_LO / f_div - 128\| over three tunings (count, count_tt) | at most 0.1 | 0.0017 | 0.0031 | 0.0092 | 0.0016 | extracted | top |
| segmenter drivers' least phase margin (seg_loop_pm) | at least 60 deg | 80.73 | 82.62 | 80.89 | 78.96 | extracted | seg_loop |
| divider ratio, 0.3 V input at 22, 24 and 26 GHz, vtest 2.375 V (divider_ratio) | 127.9 to 128.1 | 127.997 | 127.996 to 127.997 | 127.997 | 127.997 | schematic | divider |
| largest HBT collector-emitter voltage, 22 and 26 GHz, vtest 2.625 V (hbt_vce) | at most 1.5 V | 1.342 | 1.320 | 1.341 | 1.384 | schematic | divider |
| phase noise at 10 MHz, core and tank, Leeson estimate (phase_noise, stretch) | at most -110 dBc/Hz at tt | -112.2 | | | | extracted | noise |
| model frequency against the transistors' (model) | at most 1% | not yet run | not yet run | not yet run | not yet run | model | model |
| counter against the model (counter) | at most 0.5% | not yet run | | | | model | counter |
| failed checks of the counter's bench (counter_failures) | 0 | not yet run | | | | model | counter |
| output bits unknown after reset (reset) | 0 | not yet run | | | | RTL (Icarus) | reset |
| routing and DRC violations of the counter's flow (route) | 0 | not yet run | | | | stock flow | flow |
| worst slack at the slow and fast corners, 5% derate (slack_slow, slack_fast) | at least 0 ns | not yet run | | | | stock flow | flow |

Rows left blank at a corner are held at tt alone by the specification. The power in
parentheses is printed by the sweep at the other corners but is not a row there. The
mismatch rows take 10 samples with fixed seeds at tt. The swing rows count only the levels
whose frequency is inside 22.5 to 25.5 GHz, and outside the band the swing reaches 0.98 V at
vtune 0.1 V at tt and 1.02 V at ff_cold (see the swing plot below).

The project adds rows of its own from its design reviews (doc/design_review.rst). They come
from the same CI run.

| project row | limit | tt | ss_hot | ss_cold | ff_cold | netlist | bench |
|---|---|---|---|---|---|---|---|
| segmenter off-level, vg2 and vg3 at vtune 0.1 V (seg_off_level) | at most 0.25 V | | | | 0.178 | extracted | seg_dc |
| segmenter on-level, least gate at vtune 1.0 V (seg_on_level) | at least 0.9 V | 1.001 | 0.920 | 0.967 | 1.020 | extracted | seg_dc |
| s2's drive slope across its window (seg_s2_continuous) | at least 1 uA/V | 76.9 | 50.9 | 45.9 | 97.7 | extracted | seg_dc |
| least gate step over 5 mV steps (seg_gate_monotonic) | at least 0 mV | 0.016 | 0.003 | 0.000 | 0.003 | extracted | seg_dc |
| least rise of the resonance over 5 mV steps, .ac (fine_monotonic) | at least 0 MHz | 2.28 | 1.53 | 0.79 | 2.28 | extracted | fine |
| fine_monotonic under mismatch, least of 10 samples | at least 0 MHz | 1.37 | | | | extracted | fine |
| gain ratio from .ac over 25 mV spans (fine_kvco_ratio, stretch) | at most 3 | 3.87 | 2.81 | 3.38 | 6.05 | extracted | fine |
| segmenter's FM at 10 MHz, estimate (seg_pn_fm, stretch) | at most -110 dBc/Hz | -83.3 | | | | extracted | noise |
| core and tank plus segmenter FM at 10 MHz, estimate (seg_pn_total, stretch) | at most -110 dBc/Hz | -83.3 | | | | extracted | noise |
| B1's input capacitance per side (b1_cin) | at most 15 fF | 7.61 | 7.67 | 7.86 | 7.51 | schematic | buf_cin |
| core pair's Vds and Vgd over the sweep (core_vds_max) | at most 1.32 V | 1.114 | 1.093 | 1.120 | 1.134 | extracted | sweep |
| core pair's Vds and Vgd over three start-ups (core_vds_max_startup) | at most 1.32 V | 1.105 | 1.072 | 1.091 | 1.122 | extracted | startup |
| tail boost's loop return ratio (boost_loop_gain) | at most 0.25 | 0.228 | 0.200 | 0.217 | 0.250 | extracted (kf_core) | boost_loop |
| divider ratio at tt, 24 GHz, the planted fault's row (divider_ratio_tt) | 127.9 to 128.1 | 127.997 | | | | schematic | divider |
| divider's least HBT tail current, vtest 2.375 V (div_hbt_tail) | at least 1 mA | 1.401 | 1.272 | 1.115 | 1.491 | schematic | divider |
| divider's HBT Vce in mission mode and on test_en edges (idle_hbt_vce) | at most 1.5 V | 1.287 | 1.299 | 1.360 | 1.314 | schematic | div_idle |
| divider's sg13_lv devices, any two terminals (idle_lv_max) | at most 1.32 V | 1.229 | 1.117 | 1.134 | **1.353** | schematic | div_idle |
| every sg13_lv device, gate, drain and source, mission mode (lv_channel_max_mission) | at most 1.32 V | 1.216 | 1.164 | 1.165 | **1.346** | extracted | sweep |
| the same in test mode (lv_channel_max_test) | at most 1.32 V | 1.232 | 1.163 | 1.164 | **1.345** | extracted | top |
| every sg13_lv device, bulk included, mission mode (lv_max_mission) | at most 1.32 V | **1.704** | **1.559** | **1.577** | **1.841** | extracted | sweep |
| the same in test mode (lv_max_test) | at most 1.32 V | **1.704** | **1.558** | **1.577** | **1.841** | extracted | top |

seg_off_level is held at ff_cold alone and the noise rows at tt. Figures in bold miss
their limit. The stretch rows fine_kvco_ratio (at tt, ss_cold and
ff_cold), seg_pn_fm and seg_pn_total miss too, but they gate nothing.

In test mode the whole IP draws 51.4 to 52.1 mW at tt over the three tunings of the top
bench, and kf_div alone 34.6 mW at 24 GHz (divider bench, tt).

## Plots

The plots are generated by doc/plot_datasheet.py (`make datasheet`) from the CI run's spec
folder and from the runs named under each. Each caption names its input.

![frequency against vtune](ds_frequency.png)

Frequency against vtune at the four corners. Every corner covers the band with at least
0.66 GHz to spare at each end, and the frequency rises at every 50 mV level.

![tuning gain against vtune](ds_gain.png)

Tuning gain between adjacent levels. Filled points lie inside the band and set kvco_ratio.
Inside the band the gain lies between 3.5 and 9.8 GHz/V at the four corners. Above the band
it falls below 1 GHz/V as the last switch turns fully on.

![core swing across the band](ds_swing.png)

Core swing against frequency. Inside the band it stays between 0.49 V (ss_hot, 25.3 GHz)
and 0.89 V (ff_cold, 23.4 GHz). Below the band, where only s1 is part-way on and the
tank's parallel resistance is highest, it passes 0.9 V, which the specification does not
hold there.

![start-up at tt](ds_startup.png)

Start-up at tt, from the startup bench's own records of that CI run (startup_*.dat, which
the bench writes for its post script). The core's envelope (p-n) and the LO's at the mixer
(lop-lon) are shown at vtune 0.1 V, 1.0 V and the lowest-Q tuning that the bench finds at
its corner (0.70 V at tt). The later of the two t90s at the worst tuning is the startup row,
1.40 ns at tt. The LO's envelope peaks 1.3 to 1.4 ns after en and then sags by about 12%,
and its t90 is taken against its mean after 5.5 ns, as the core's is.

![divider input sensitivity](ds_div_sens.png)

The divider's input sensitivity, the least input amplitude (peak differential) at which
kf_div divides by exactly 128, against input frequency. Each point is a search over runs of
benches/div_sens.sp, the divider bench's fixture with the amplitude free (kf_div alone,
schematic, through B2's 200 ohm and 10 fF, vtest at the corner's value). A run passes when
the three output periods after 5 ns of settling are each 128 input cycles within 0.25 and
their mean within 0.1. The search stops once its passing and failing amplitudes are within
20%, and the bar reaches down to the failing one. From 16 to 32 GHz the least amplitude is 66 to 80 mV at tt, 26 to 89 mV at ss_hot, 40 to
66 mV at ss_cold and 66 to 73 mV at ff_cold, and at most 80 mV anywhere in 22 to 26 GHz, so
the specification's 0.3 V is at least 3.4 times the threshold at every corner. Below its threshold the
divider does not stop. Every failing run still gave four output edges, at ratios of 56 to
127 instead of 128 (85 at 16 GHz and 73 mV, tt), so a weak input would be read by the
counter as a wrong frequency, not as a missing one. The search assumes one threshold and does not look for a failing band
below the passing amplitudes.

![phase noise estimates](ds_phase_noise.png)

Phase noise at tt, two estimates plotted apart, at vtune 0.1 V, 1.0 V and 0.50 V (the
lowest-Q tuning that the noise bench finds). Neither is a simulation of phase noise, since
ngspice has no periodic noise analysis. The core-and-tank term is Leeson's, from .noise of
the core and tank at the running frequency with the loaded Q, and it is drawn as the
formula's 1/f^2 line. The segmenter's FM term is the gate drives' noise, with their
correlation, times df/dvg of each gate. The gate noise against offset comes from
benches/noise_offset.sp (`make noise_offset`, tt, the same circuit as the noise bench), and
df/dvg from the noise bench in the CI run. At 10 MHz both agree with the noise bench's own
figures, which the script checks.

| phase noise at tt, estimate (dBc/Hz) | offset | vtune 0.1 V | vtune 0.50 V | vtune 1.0 V |
|---|---|---|---|---|
| core and tank (Leeson) | 1 MHz | -97.4 | -92.2 | -93.0 |
| core and tank (Leeson) | 10 MHz | -117.4 | -112.2 | -113.0 |
| segmenter FM | 1 MHz | -76.1 | -59.5 | -79.5 |
| segmenter FM | 10 MHz | -99.6 | -83.3 | -103.8 |

The core and tank meet the stretch goal of -110 dBc/Hz at 10 MHz at every tuning. The
segmenter's FM lies 9 to 29 dB above them at 10 MHz, most at mid-band, where s2's gate tunes
7.5 GHz/V, so it sets the oscillator's phase noise. Below a few MHz its gate noise rises as flicker noise, so the
FM term falls faster than 1/f^2 with offset there.

## Not met

These stand in signoff/pending, each with its best figure. A release needs every one closed.

- **Voltage on sg13_lv devices against the substrate (lv_max_mission, lv_max_test).** The tank
  nodes p and n swing above vdd, because the primary's centre tap is at vdd, and they reach
  1.56 to 1.84 V against the substrate over the corners (the bulk of the pair and of B1),
  against the project's 1.32 V. No sizing meets it. It needs another tank bias, which is not
  in this design.
- **Voltage between gate, drain and source at ff_cold (lv_channel_max_mission,
  lv_channel_max_test).** 1.346 V in mission mode and 1.345 V in test mode, both at ff_cold, on
  ens, the buffer's enable inverter output that carries about 25 mV of its tail switches'
  ripple. vdd itself is 1.32 V at that corner, so a node held at a rail has no margin. The
  other corners are 1.16 to 1.23 V.
- **The divider's lv devices (idle_lv_max).** 1.353 V at ff_cold with vtest 2.625 V, where the
  CML latch outputs, div_out and kf_cml2cmos's inner nodes overshoot the rails on their
  edges through gate-drain feed-through. Three recorded attempts reached 1.336, 1.329 and
  1.321 V (doc/failures.md). In mission mode alone the largest is 1.320 V.
- **The third HBT /2 stage.** A departure from the two that the specification names, kept
  because no sg13_lv CML /2 toggled at 6.5 GHz at ss_cold and 1.08 V.
- **Window placement (review finding R-7, in part).** The band spans 0.45 V of vtune at tt
  (0.23 to 0.69 V), and the hand-over from s2 to s3 stays near 25.5 GHz. Moving it into the
  band needs a tank split that raises the parallel resistance at the bottom of the band past
  the swing limit at ff_cold.
- **CI time (review finding R-9).** The review asked for 150 CPU-minutes. The CI run of
  c28f1d4 took 153 CPU-minutes (user and system time of `bash .ci/run`, 20 min 34 s on 8
  cores), and signoff/pending still quotes 169 from the run of 466b0c7. The sweep's 14
  whole-IP runs are the bulk.
- **Crossings outside CI.** `make crossings` misses seg_on_level at ff_wcs (0.836 V) and at
  fast-hot 1.08 V (0.881 V), seg_gate_monotonic at ss_bcs (-0.42 mV) and idle_lv_max at
  ff_wcs (1.364 V), as doc/crossings.md records.
- **Not built.** The Verilog-A model, the test-mode counter with its reset test and its flow,
  and the two planted faults that come with them.

The segmenter's FM noise, about -83 dBc/Hz at 10 MHz, is a stretch row and blocks nothing,
but it sets the oscillator's phase noise today.

## Model

The Verilog-A model and its use are documented in doc/model.md for now.

## Counter interface

The test-mode counter's ports, timing and use are documented in doc/counter.md for now.

## Runs for the datasheet

The plots need two kinds of run beside the CI run, neither of which is part of CI.

| run | command | corner | result | CPU |
|---|---|---|---|---|
| gate noise against offset | `make noise_offset SPEC=build/ci_c28f1d4/spec`, which runs `signoff sim signoff/kemflux.toml noise_offset --corner tt --samples 0 --at vtlow=0.5` | tt | at 10 MHz the gate noise equals the noise bench's (59.6, 108.3 and 31.4 nV/rtHz on vg1, vg2 and vg3 at vtune 0.1 V) | 6 s |
| divider sensitivity | `python3 meas/div_sens.py --corner tt --out build/datasheet/div_sens_tt.csv` (what `make div_sens C=tt` runs), 42 runs of `signoff sim signoff/kemflux.toml div_sens --corner tt --samples 0 --at fin=F --at vpk=A` | tt | 66 to 80 mV, 16 to 32 GHz | 1383 s |
| the same | `make div_sens C=ss_hot` in the same way, 43 runs | ss_hot | 26 to 89 mV | 1607 s |
| the same | `make div_sens C=ss_cold` in the same way, 44 runs | ss_cold | 40 to 66 mV | 1647 s |
| the same | `make div_sens C=ff_cold` in the same way, 42 runs | ff_cold | 66 to 73 mV | 2600 s |

These runs were made on the design of c28f1d4, which this datasheet's commits leave
unchanged (they add decks and scripts, no cell). The start-up plot needs no run of its own,
because the startup bench writes its waveforms for its post script and the CI run kept them.

`make datasheet` remakes the PNGs from a spec folder (SPEC, by default
build/signoff/kemflux/spec, and SOURCE, the run's name for the captions) with the data of
`make div_sens` (every corner whose csv is in build/datasheet/) and `make noise_offset`. The
committed PNGs were made by `make datasheet SPEC=build/ci_c28f1d4/spec SOURCE="CI run of
c28f1d4"`, with the CI run's spec folder copied to build/ci_c28f1d4/spec.
