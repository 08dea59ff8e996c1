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
from 22.5 to 25.5 GHz spans vtune 0.25 to 0.69 V, and at the other corners it starts between
0.20 and 0.32 V and ends between 0.63 and 0.79 V (interpolated between the sweep's 50 mV
levels, CI run of 0dcea5d).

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
primary is 0.9 nH differential, and each secondary is 0.40 nH with coupling 0.43, 0.32 and
0.24 to the primary (s1, s2, s3) and 0.04 between secondaries. Every coil has Q = 10 at 24 GHz
and 27 C, and its loss rises 0.2%/K, as a skin-limited top metal's does (Q about 11.6 at
-40 C and 9.0 at 85 C). The primary's centre tap ct is fed by the core's tail. The
secondaries' common centre tap is at vss, so every switch sits at 0 V DC. The technique
follows "Magnetic-Tuning Millimeter-Wave CMOS Oscillators" (Liu, Huang, Yin, Luong),
sections III.A and IV.

**kf_core** is a cross-coupled sg13_lv NMOS pair (24u / 0.13u each) biased from the top. The
pair's sources are at vss, and a PMOS tail mirror (116:10 from a reference drawn out of
kf_bias's icore, about 2.3 mA at tt) feeds the primary's centre tap. ct then settles about
one gate-source voltage above vss, so p and n stay under 1.32 V against the substrate. icore
is half a copy of ibias and half a PTAT current, so the tail rises with temperature as the
coils' loss does. The mirror's gate stays biased while vdd is up, and en closes a series
PMOS switch above the tail, so enabling the core recharges no gate line and start-up is the
growth of the oscillation. A capped boost adds up to a quarter of the tail current from
mid-band up, where the loaded tank's Q is least. The cell also holds the three tuning
switches (70u / 0.13u, 28 fingers). kf_core is drawn (layout/kf_core.py), and every bench
simulates its extraction.

**kf_seg** turns vtune into the gate drives vg1, vg2 and vg3. A current-mode bandgap inside
the cell sets the current of one rppd ladder, so each tap is a resistor ratio times a bandgap
voltage and vtune's windows keep their place across the resistor corner. The bandgap's
start-up lets go only once a copy of its npn13G2s conducts, so a power-up reaches the
operating point in every mismatch sample run (rows seg_ref_startup_mc and
powerup_coverage_*). Each stage is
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

The top cell, ip/kemflux.spice, joins the oscillator (ip/kf_osc.spice: the blocks with
estimated wire loads named cw_*, and a 10.1 fF MIM across p/n, XCtrim, that centres the band
on the drawn core and sets how far into s1's window 22.5 GHz falls) and the divider. The blocks other than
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

The start-up time (below) holds for an en edge once vdd and ibias have settled. With en
already high as vdd comes up, the core starts only once kf_bias has settled, far later than
that, so en is raised afterwards. After vdd reaches its level with en low, kf_bias's own
gate line and the buffer's bias line settle within 1 mV in 36 to 97 ns, but the segmenter's
bandgap takes longer: the gate drives settle within 1 mV 4.8 to 5.5 us after vdd, and the
core's gate line, which moves a few mV as the segmenter's currents come up, in 2.2 to
2.8 us (powerup bench over the four corners, vdd ramped over 100 ns, run by hand on the
design of the CI run named below). en is therefore raised at least 20 us after vdd and
ibias are up. The band holds from the state that the power-up reaches, in ten mismatch
samples at tt too (powerup_band; the figures are in the project's rows below).

The divider's bias lines take about 20 ns to come on after test_en rises, so the tester sets
test mode before it reads.

## Electrical characteristics

Every figure below comes from the CI run of 2026-12-25 on commit 0dcea5d (`bash .ci/run` on a clean clone), which runs
`signoff run signoff/kemflux.toml`. The table it left is build/signoff/kemflux/spec/table.md,
with every row at every corner in values.csv beside it. The CI run of 2026-12-26 on commit 5d2d7c4, with kf_seg's
ladder-top capacitor redrawn in shorter fingers, gave the same figures, to the digits shown,
in every row of the README's table of results and in the project's own rows that it lists;
the rest of this datasheet was not compared with that run. The column "netlist" gives what was
simulated. "Extracted" means kf_core and kf_seg from their layout's extraction with the
other blocks as schematics, "schematic" means schematics only, and "model" the Verilog-A
model with its tables made at that corner. The run's verdict was SIGNOFF FAIL for one
reason alone: the pending list still held kvco_ratio_mc, which this run met in all ten
samples, and signoff fails a pending row under which nothing fails; the row has since been
removed. What the run missed besides is the list in "Not met" below, which stands on the
pending list. The mismatch samples differ from earlier runs' because kf_seg's device list
changed with its start-up: with the earlier draws one sample read a tuning-gain ratio of
3.43, at the s2-to-s3 hand-over near the band's top (doc/failures.md), so the margin of
kvco_ratio_mc rests on these ten draws.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | netlist | bench |
|---|---|---|---|---|---|---|---|
| frequency at vtune 0.1 V (coverage_low) | at most 22.5 GHz | 21.77 | 21.60 | 21.62 | 21.93 | extracted | sweep |
| frequency at vtune 1.0 V (coverage_high) | at least 25.5 GHz | 26.57 | 25.90 | 26.29 | 26.99 | extracted | sweep |
| least rise between adjacent 50 mV levels (monotonic) | at least 0 MHz | 29.94 | 27.67 | 19.09 | 27.64 | extracted | sweep |
| tuning gain, largest over smallest, in band (kvco_ratio) | at most 3 | 2.36 | 1.95 | 2.10 | 2.40 | extracted | sweep |
| coverage_low under mismatch, 10 samples | at most 22.5 GHz | 21.69 to 21.85 | | | | extracted | sweep |
| coverage_high under mismatch, 10 samples | at least 25.5 GHz | 26.47 to 26.68 | | | | extracted | sweep |
| monotonic under mismatch, least of 10 samples | at least 0 MHz | 22.32 | | | | extracted | sweep |
| kvco_ratio under mismatch, 10 samples | at most 3 | 2.07 to 2.68 | | | | extracted | sweep |
| core swing, peak differential, least in band (swing_min) | at least 0.4 V | 0.682 | 0.529 | 0.612 | 0.797 | extracted | sweep |
| core swing, peak differential, greatest in band (swing_max) | at most 0.9 V | 0.796 | 0.731 | 0.773 | 0.852 | extracted | sweep |
| mission-mode power, test path off (power) | at most 30 mW at tt | 20.38 | (16.16) | (15.96) | (24.84) | extracted | sweep |
| start-up, en to 90% of settled swing, worst tuning (startup) | at most 3 ns | 1.22 | 1.94 | 2.09 | 0.97 | extracted | startup |
| LO at the mixer, test mode, least of three tunings (function, function_tt) | at least 300 mV | 498.9 | 380.6 | 468.3 | 544.8 | extracted | top |
| largest \|f_LO / f_div - 128\| over three tunings (count, count_tt) | at most 0.1 | 0.0149 | 0.0231 | 0.0052 | 0.0148 | extracted | top |
| segmenter drivers' least phase margin (seg_loop_pm) | at least 60 deg | 80.74 | 82.77 | 80.97 | 79.13 | extracted | seg_loop |
| divider ratio, 0.3 V input at 22, 24 and 26 GHz, vtest 2.375 V (divider_ratio) | 127.9 to 128.1 | 127.995 to 127.997 | 127.994 to 127.996 | 127.995 to 127.996 | 127.996 to 127.997 | schematic | divider |
| largest HBT collector-emitter voltage, 22 and 26 GHz, vtest 2.625 V (hbt_vce) | at most 1.5 V | 1.342 | 1.320 | 1.341 | 1.383 | schematic | divider |
| phase noise at 10 MHz, core and tank, Leeson estimate (phase_noise, stretch) | at most -110 dBc/Hz at tt | -112.98 | | | | extracted | noise |
| model frequency against the transistors', worst of 19 levels (model) | at most 1% | 0.102 | 0.075 | 0.128 | 0.210 | model and extracted | model |
| counter's frequency against the model's (counter) | at most 0.5% | 0.097 | | | | model | counter |
| failed checks of the counter's bench (counter_failures) | 0 | 0 | | | | model | counter |
| output bits unknown after reset (reset) | 0 | 0 | | | | RTL (Icarus) | reset |
| routing and DRC violations of the counter's flow (route) | 0 | 0 | | | | stock flow | flow |
| worst setup or hold slack, 5% derate, slow / fast library (slack_slow, slack_fast) | at least 0 ns | 0.276 / 0.115 | | | | stock flow | flow |

Rows left blank at a corner are held at tt alone by the specification. The power in
parentheses is printed by the sweep at the other corners but is not a row there. The
mismatch rows take 10 samples with fixed seeds at tt. The swing rows count only the levels
whose frequency is inside 22.5 to 25.5 GHz; the project's rows swing_edge_max and
swing_edge_min read the swing at 22.5 and 25.5 GHz themselves. Outside the band the swing
reaches 0.97 to 0.99 V at vtune 0.1 V (see the swing plot below).

The project adds rows of its own from its design reviews (doc/design_review.rst). They come
from the same CI run.

| project row | limit | tt | ss_hot | ss_cold | ff_cold | netlist | bench |
|---|---|---|---|---|---|---|---|
| swing at 22.5 and 25.5 GHz, the larger (swing_edge_max) | at most 0.9 V | 0.808 | 0.742 | 0.771 | 0.850 | extracted | sweep |
| swing at 22.5 and 25.5 GHz, the smaller (swing_edge_min) | at least 0.4 V | 0.677 | 0.556 | 0.620 | 0.785 | extracted | sweep |
| core loop gain at rest, least over 19 tunings (core_loop_gain) | at least 1.8 | | **1.32** | **1.66** | | extracted | loop_gain |
| PMOS tail's least source-drain voltage at rest (core_tail_headroom) | at least 0.25 V | 0.445 | 0.287 | 0.271 | 0.599 | extracted | loop_gain |
| segmenter off-level, vg2 and vg3 at vtune 0.1 V (seg_off_level) | at most 0.25 V | | | | 0.198 | extracted | seg_dc |
| segmenter on-level, least gate at vtune 1.0 V (seg_on_level) | at least 0.9 V | 1.002 | 0.905 | 0.962 | 1.052 | extracted | seg_dc |
| s2's drive slope across its window (seg_s2_continuous) | at least 1 uA/V | 76.9 | 48.0 | 45.7 | 97.8 | extracted | seg_dc |
| least gate step over 5 mV steps (seg_gate_monotonic) | at least 0 mV | 0.016 | 0.003 | 0.000 | 0.004 | extracted | seg_dc |
| segmenter's bandgap, ladder top 40 us after a 1 us and a 100 us ramp (seg_ref_startup) | at most 0.5% | 0 | 0 | 0 | 0 | extracted | seg_ref |
| the same, worst of 10 mismatch samples at each corner (seg_ref_startup_mc) | at most 0.5% | 0 | 0 | 0 | 0 | extracted | seg_ref |
| frequency at vtune 0.1 V from the state a power-up reaches (powerup_coverage_low) | at most 22.5 GHz | 21.77 | 21.60 | 21.62 | 21.93 | extracted | powerup_band |
| frequency at vtune 1.0 V from the state a power-up reaches (powerup_coverage_high) | at least 25.5 GHz | 26.58 | 25.92 | 26.31 | 26.99 | extracted | powerup_band |
| the two above under mismatch, 10 samples (powerup_coverage_low_mc, _high_mc) | as above | 21.69 to 21.85, 26.48 to 26.69 | | | | extracted | powerup_band |
| segmenter's bandgap loop, phase margin (seg_ref_pm) | at least 60 deg | 89.6 | 95.4 | 82.5 | 80.3 | extracted | seg_ref |
| least rise of the resonance over 5 mV steps, .ac (fine_monotonic) | at least 0 MHz | 2.30 | 2.06 | 1.17 | 1.83 | extracted | fine |
| fine_monotonic under mismatch, least of 10 samples | at least 0 MHz | 1.82 | | | | extracted | fine |
| gain ratio from .ac over 25 mV spans (fine_kvco_ratio, stretch) | at most 3 | 3.63 | 2.78 | 3.85 | 4.98 | extracted | fine |
| segmenter's FM at 10 MHz, estimate (seg_pn_fm, stretch) | at most -110 dBc/Hz | -86.2 | | | | extracted | noise |
| core and tank plus segmenter FM at 10 MHz, estimate (seg_pn_total, stretch) | at most -110 dBc/Hz | -86.2 | | | | extracted | noise |
| B1's input capacitance per side (b1_cin) | at most 15 fF | 6.97 | 7.12 | 7.35 | 6.79 | schematic | buf_cin |
| core pair's Vds and Vgd over the sweep (core_vds_max) | at most 1.32 V | 1.147 | 1.160 | 1.201 | 1.135 | extracted | sweep |
| core pair's Vds and Vgd over three start-ups (core_vds_max_startup) | at most 1.32 V | 1.153 | 1.165 | 1.203 | 1.143 | extracted | startup |
| tail boost's loop return ratio (boost_loop_gain) | at most 0.25 | 0.207 | 0.186 | 0.208 | 0.213 | extracted (kf_core) | boost_loop |
| kf_bias: iseg against vdd (bias_iseg_vdd) | at most 2 %/V | 1.03 | 1.18 | 1.04 | 0.99 | extracted | bias_vdd |
| kf_bias: icore against vdd (bias_icore_vdd) | at most 2 %/V | 0.85 | 1.12 | 0.95 | 0.80 | extracted | bias_vdd |
| divider ratio at tt, 24 GHz, the planted fault's row (divider_ratio_tt) | 127.9 to 128.1 | 127.996 | | | | schematic | divider |
| model's frequency at vtune 1.0 V, tables at tt, the planted tank fault's row (model_f_high_tt) | at least 25.5 GHz | 26.502 | | | | model | model |
| the shipped model, no parameters on its card, against the transistors (model_shipped_tt) | at most 1% | 0.103 | | | | model and extracted | model |
| divider's least HBT tail current, vtest 2.375 V (div_hbt_tail) | at least 1 mA | 1.399 | 1.269 | 1.114 | 1.489 | schematic | divider |
| divider's HBT Vce in mission mode and on test_en edges (idle_hbt_vce) | at most 1.5 V | 1.287 | 1.299 | 1.386 | 1.343 | schematic | div_idle |
| divider's sg13_lv devices, any two terminals (idle_lv_max) | at most 1.32 V | 1.191 | 1.076 | 1.099 | 1.312 | schematic | div_idle |
| every sg13_lv device, gate, drain and source, mission mode (lv_channel_max_mission) | at most 1.32 V | 1.200 | 1.160 | 1.201 | 1.3199 | extracted | sweep |
| the same in test mode (lv_channel_max_test) | at most 1.32 V | 1.199 | 1.159 | 1.197 | 1.3194 | extracted | top |
| every sg13_lv device, bulk included, mission mode (lv_max_mission) | at most 1.32 V | 1.226 | 1.229 | 1.306 | 1.3199 | extracted | sweep |
| the same in test mode (lv_max_test) | at most 1.32 V | 1.225 | 1.228 | 1.305 | 1.3194 | extracted | top |

seg_off_level is held at ff_cold alone, core_loop_gain at the slow corners and the noise
rows at tt. Figures in bold miss their limit. The stretch rows fine_kvco_ratio (at tt,
ss_cold and ff_cold), seg_pn_fm and seg_pn_total miss too, but they gate nothing. At
ff_cold vdd itself is 1.32 V, so the lv rows there are met by less than 1 mV.

In test mode the whole IP draws 52.2 to 52.8 mW at tt over the three tunings of the top
bench, and kf_div alone 34.5 mW at 24 GHz (divider bench, tt).

## Plots

The plots are generated by doc/plot_datasheet.py (`make datasheet`) from the CI run's spec
folder and from the runs named under each. Each caption names its input.

![frequency against vtune](ds_frequency.png)

Frequency against vtune at the four corners. Every corner covers the band, with at least
0.57 GHz to spare at its bottom (ff_cold) and 0.40 GHz at its top (ss_hot), and the
frequency rises at every 50 mV level.

![tuning gain against vtune](ds_gain.png)

Tuning gain between adjacent levels. Filled points lie inside the band and set kvco_ratio.
Inside the band the gain lies between 4.1 and 10.1 GHz/V at the four corners, the largest
at the start of the s2-to-s3 hand-over near 25.5 GHz. Above the band it falls below
1 GHz/V as the last switch turns fully on.

![core swing across the band](ds_swing.png)

Core swing against frequency. At the sweep's levels inside the band it stays between
0.53 V (ss_hot, 24.9 GHz) and 0.85 V (ff_cold, 23.5 GHz), and at the band's edges
themselves between 0.56 V (ss_hot, 25.5 GHz) and 0.85 V (ff_cold, 22.5 GHz). Below the
band, where only s1 is part-way on and the tank's parallel resistance is highest, it
passes 0.9 V, which the specification does not hold there.

![start-up at tt](ds_startup.png)

Start-up at tt, from the startup bench's own records of that CI run (startup_*.dat, which
the bench writes for its post script). The core's envelope (p-n) and the LO's at the mixer
(lop-lon) are shown at vtune 0.1 V, 1.0 V and the lowest-Q tuning that the bench finds at
its corner (0.70 V at tt). The later of the two t90s at the worst tuning is the startup row,
1.22 ns at tt. Each t90 is taken against the envelope's mean after 5.5 ns.

![divider input sensitivity](ds_div_sens.png)

The divider's input sensitivity, the least input amplitude (peak differential) at which
kf_div divides by exactly 128, against input frequency. Each point is a search over runs of
benches/div_sens.sp, the divider bench's fixture with the amplitude free (kf_div alone,
schematic, through B2's 200 ohm and 10 fF, vtest at the corner's value). A run passes when
the three output periods after 5 ns of settling are each 128 input cycles within 0.25 and
their mean within 0.1 (searches run by hand on c7711e5, the divider of 79136eb). The search stops once its passing and failing amplitudes are within
20%, and the bar reaches down to the failing one. From 16 to 32 GHz the least amplitude is 66 to 80 mV at tt, 26 to 89 mV at ss_hot, 40 to
66 mV at ss_cold and 66 to 73 mV at ff_cold, and at most 80 mV anywhere in 22 to 26 GHz, so
the specification's 0.3 V is at least 3.4 times the threshold at every corner. Below its threshold the
divider does not stop. Every failing run still gave four output edges, at ratios of 43 to
127.7 instead of 128 (85 at 16 GHz and 73 mV, tt), so a weak input would be read by the
counter as a wrong frequency, not as a missing one. The search assumes one threshold and does not look for a failing band
below the passing amplitudes.

![phase noise estimates](ds_phase_noise.png)

Phase noise at tt, two estimates plotted apart, at vtune 0.1 V, 1.0 V and 0.50 V (the
lowest-Q tuning that the noise bench finds). Neither is a simulation of phase noise, since
ngspice has no periodic noise analysis. The core-and-tank term is Leeson's, from .noise of
the core and tank at the running frequency with the loaded Q, and it is drawn as the
formula's 1/f^2 line. The segmenter's FM term is the gate drives' noise, with their
correlation, times df/dvg of each gate. The gate noise against offset comes from
benches/noise_offset.sp (`make noise_offset`, tt, the same circuit as the noise bench, run
by hand on daceddd), and
df/dvg from the noise bench in the CI run. At 10 MHz both agree with the noise bench's own
figures, which the script checks.

| phase noise at tt, estimate (dBc/Hz) | offset | vtune 0.1 V | vtune 0.50 V | vtune 1.0 V |
|---|---|---|---|---|
| core and tank (Leeson) | 1 MHz | -97.8 | -93.0 | -93.5 |
| core and tank (Leeson) | 10 MHz | -117.8 | -113.0 | -113.5 |
| segmenter FM | 1 MHz | -76.9 | -61.1 | -81.1 |
| segmenter FM | 10 MHz | -100.7 | -86.2 | -107.3 |

The core and tank meet the stretch goal of -110 dBc/Hz at 10 MHz at every tuning. The
segmenter's FM lies 6 to 27 dB above them at 10 MHz, most at mid-band, where s2's gate tunes
7.3 GHz/V, so it sets the oscillator's phase noise. Below a few MHz its gate noise rises as
flicker noise, so the FM term falls faster than 1/f^2 with offset there.

## Not met

These stand in signoff/pending, each with its best figure. A release needs every one closed, or set out of reach by the specification's owner after three recorded attempts.

- **Core loop gain at rest (core_loop_gain).** 1.32 at ss_hot and 1.66 at ss_cold, against
  1.8, after three recorded attempts (1.49 at fast-hot 1.08 V, a crossing). The pair would
  need a gm/I near 10 at the least swing of the window. Start-up meets its row at every
  corner all the same (0.97 to 2.09 ns).
- **The third HBT /2 stage.** A departure from the two that the specification names, kept
  because no sg13_lv CML /2 toggled at 6.5 GHz at ss_cold and 1.08 V.
- **Window placement (review finding R-7, in part).** The band spans 0.44 V of vtune at tt
  (0.25 to 0.69 V), and the hand-over from s2 to s3 stays near 25.5 GHz. Moving it into the
  band needs a tank split that raises the parallel resistance at the bottom of the band past
  the swing limit.
- **Crossings outside CI.** `make crossings` misses seg_on_level at fast-hot 1.08 V
  (0.836 V against 0.9 V, where vg1 stops at its driver's own clamp) and core_loop_gain
  (1.49 there, and under 1.8 at four of the six crossings), as doc/crossings.md records. Every sweep row holds at ss_bcs and ff_wcs, and
  so does the band from the state a power-up reaches at every crossing.
- **CI time (ci_budget).** The project's CI run costs more CPU time than its budget, and
  more than a 2-core machine gives in 120 minutes (README, "CI time").

The segmenter's FM noise, about -86 dBc/Hz at 10 MHz, is a stretch row and blocks nothing,
but it sets the oscillator's phase noise today.

## Model

model/kemflux.va is a Verilog-A model of the Kemflux LO for system and counter simulations.
It gives the oscillator's frequency against vtune from tables made on the transistor-level
blocks at one corner, and produces the LO and the divided clock from one continuous phase.
It compiles with OpenVAF and runs in ngspice through OSDI. It is continuous time, with no
events, so it runs in any analog solver with a bounded time step.

### Use

Compile it and load the result before the netlist is read, for example from .spiceinit:

    openvaf model/kemflux.va -o kemflux.osdi
    echo "osdi $PWD/kemflux.osdi" >> .spiceinit

Instantiate it as an N element with a model card. With no parameters on the card it holds
the typical tables of the delivered design:

    N1 vtune lop lon div_out fmon 0 kfm lo_on=1 vdd=1.2
    .model kfm kemflux_model

A corner's tables come from the model bench (below): each run leaves its model card in
model_params.lib in its run folder, to be included in place of the bare card above.

| port | direction | meaning |
|---|---|---|
| vtune | input | tuning voltage, 0.1 to 1.0 V; draws no current |
| lop, lon | output | LO, lo_cm + lo_amp/2 sin(phase) and lo_cm - lo_amp/2 sin(phase), ideal sources |
| div_out | output | f/128 clock, 0 to vdd |
| fmon | output | instantaneous frequency in GHz, as a voltage (24.0 V is 24 GHz) |
| vss | inout | reference of every output |

| parameter | default | meaning |
|---|---|---|
| lo_on | 1 | 1: LO on lop/lon; 0: lop and lon both held at lo_cm (instance parameter) |
| vdd | 1.2 | high level of div_out, V (instance parameter) |
| lo_amp | 0.4 | LO peak differential amplitude, V |
| lo_cm | 0.9 | LO common mode, V |
| div_sharpness | 20 | k of div_out's tanh; 20 gives edges of about 90 ps at 24 GHz |
| vtune_first, vtune_step | 0.1, 0.025 | table grid, V |
| vg1_k, vg2_k, vg3_k (k = 0 to 36) | tt tables | segmenter gate drives, V |
| leq_k | tt tables | tank series inductance at the resonance, nH |
| q_k | tt tables | tank quality factor at the resonance |
| cap_k | tt tables | total capacitance across p/n, fF |

The LO changes sign about 50 times per nanosecond, so with lo_on = 1 the time step must be
held to about 1 ps (`.tran 1p T 0 1p`). For long runs (the counter's bench) set lo_on = 0
and a maximum step of about 50 ps, which div_out's edges allow.

### Equations

Between table points every table is linear in vtune, and beyond the grid it holds its end
value. At each vtune:

    f_LC = 1 / (2 pi sqrt(L_eq C))
    f    = f_LC / sqrt(1 + 1/Q^2)

L_eq and Q are the series form of the tank at the resonance (Z_tank = R + j w L_eq,
Q = w L_eq / R), so this is the exact resonance of the tank in parallel with C. The phase
is an internal node, in cycles:

    d(phase)/dt = f
    lop - lon   = lo_amp sin(2 pi phase)
    div_out     = vdd/2 (1 + tanh(div_sharpness sin(2 pi phase / 128)))
    fmon        = f / 1e9

The phase source is held off in the operating point, so every run starts at phase 0, with
div_out at vdd/2. The gate-drive tables do not enter f; they are kept so that the
segmenter's trajectory is visible, as the operating-point variables vg1, vg2, vg3 (with leq,
q, cap and freq).

### Tables

The model bench (`signoff sim signoff/kemflux.toml model --corner C`, meas/model_bench.py)
makes the tables at its corner on the same blocks as every other bench, kf_core and kf_seg
from their extraction:

1. The segmenter's .dc, with iseg through kf_bias, gives vg1 to vg3 at the 37 table points.
2. Three .ac scans across p/n at each point, 15 to 35 GHz in 50 MHz steps: the tank with the
   core, the core alone (its pair biased, switches at the same gate drives), and the rest of
   what the top cell puts on p/n (kf_buf with the mixer caps and the divider's input
   coupling, the 10.1 fF trim, the cw_* wires). Tank less core alone is the tank with its
   three switches; core alone and the rest give C.
3. The core's capacitance at its working swing differs from its small-signal one by -0.7 to
   +1.0 fF over the corners (CI run below). This figure is taken from the transistor oscillator itself.
   At seven calibration levels (vtune 0.125, 0.225, 0.325, 0.425, 0.525, 0.625 and 0.775 V,
   none of them a comparison level) the running oscillator's frequency is measured, and the
   excess is -Im(Y_p/n(f_osc)) / (2 pi f_osc) there, Y_p/n being the sum of the three scans.
   Between the levels it is linear in vtune, and beyond them it is held.
4. At each point the resonance Im(Y_tank) + 2 pi f C = 0 is found with C taken at 24 GHz,
   C is taken again at that resonance and the resonance found once more. L_eq and Q are
   read there.

The tables in model/kemflux.va are the typical ones, written into its generated block by
`python3 meas/model_bench.py --defaults RUN_FOLDER` from a model-bench run at tt on the
circuits of commit 50432e1; kf_seg's start-up, changed since, moves the ladder top by 0.02%,
so the tables stand. The model bench at tt also runs the model with those shipped tables
against the same transistor runs (row model_shipped_tt).

### Accuracy

The bench runs the model at the sweep's 19 tuning levels (0.1 to 1.0 V in 0.05 V steps)
and the transistors at the same levels in the same run. The transistor deck is the
mission-mode oscillator as the top cell builds it without the divider (segmenter, bias,
core, tank, whole buffer with its loads, trim and wires), through a vtune staircase like
the sweep's, with the sweep's settle check. The model's frequency is read from its own LO.

Each corner is the model bench's run in the CI run of 2026-12-25 on commit 0dcea5d (run folders
build/signoff/kemflux/spec/model/C). The time is each run folder's span from its first
file to its last, one ngspice thread a run, so close to its CPU time. At tt the shipped
tables (made on 50432e1, whose ladder top sat 0.02% higher) read 0.103% and the bench's own
0.102%.

| corner | worst error | at vtune | f(0.1 V) model / transistors | f(1.0 V) model / transistors | kvco_ratio model / transistors | time |
|---|---|---|---|---|---|---|
| tt | 0.102% | 1.00 V | 21.746 / 21.748 GHz | 26.503 / 26.530 GHz | 2.60 / 2.35 | 8.4 min |
| ss_hot | 0.075% | 0.15 V | 21.584 / 21.584 GHz | 25.847 / 25.856 GHz | 2.14 / 1.92 | 9.1 min |
| ss_cold | 0.128% | 0.25 V | 21.600 / 21.602 GHz | 26.215 / 26.248 GHz | 2.48 / 2.06 | 9.0 min |
| ff_cold | 0.210% | 1.00 V | 21.889 / 21.909 GHz | 26.898 / 26.954 GHz | 2.81 / 2.38 | 11.2 min |

The model's frequency is within 0.21% everywhere, but its tuning gain over a 50 mV step can
be off by up to about a tenth, because a 0.2% error in f is 0.05 GHz against steps of 0.2
to 0.5 GHz. Its kvco_ratio therefore reads 0.23 to 0.43 above the transistors' own and
should not stand in for the sweep's. The fmon output and the frequency read from the
model's own LO agree within 0.0004%. The shipped tables hold at tt alone: at the other
corners they are 1.3 to 3.1% off, and that corner's own tables are to be used.

![model against the transistors at typical](model_tt.png)

The model has no amplitude dynamics, start-up or noise: lo_amp is a parameter, not a
table, and the LO and div_out settle at once when vtune moves.

## Counter interface

In test mode the tester reads the LO frequency as a count. kf_counter counts the rising
edges of div_clk (the LO divided by 128, 172 to 203 MHz) while a window of exactly 100
ref_clk periods is open. With ref_clk at 25 MHz the window is 4 us, so

    f_LO = count x 128 / 4 us = count x 32 MHz

One count is 32 MHz, 0.13% at 24 GHz. The band from 22.5 to 25.5 GHz reads about 703 to
797. The count saturates at 1023 (32.7 GHz).

The window is opened and closed by ref_clk and passed into the div_clk domain through two
flops, and the div_clk side counts while it sees the window open. Its close is passed back
through two more flops. Only then is the count, which has been still since that close, copied
into the ref_clk domain and valid raised. The RTL is rtl/kf_counter.sv.

### Ports

| port | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | tester reference, 25 MHz |
| div_clk | in | 1 | div_out of the IP, f_LO / 128 (CMOS) |
| rst_n | in | 1 | reset, active low, asynchronous assertion in both clock domains |
| start | in | 1 | a rising edge starts a measurement; synchronised to ref_clk inside |
| count | out | 10 | edges of div_clk counted in the window; 0 after a time-out |
| valid | out | 1 | count holds a finished measurement |

count and valid change on rising edges of ref_clk only, so the tester can sample them with
ref_clk.

### Measurement

The tester raises start and holds it high for at least two ref_clk periods, then waits for
valid. The rising edge of start clears valid and count within 3 ref_clk periods. The window
opens one period later and closes 100 periods after that. valid rises 3 ref_clk periods
after the close, with the count. A second rising edge of start during a measurement
restarts it.

| event, after the rising edge of start | ref_clk periods | time at 25 MHz |
|---|---|---|
| valid and count cleared | 2 to 3 | 80 to 120 ns |
| window open | 3 to 4 | 120 to 160 ns |
| window closed | 103 to 104 | 4.12 to 4.16 us |
| valid with the count | 106 to 107 | 4.24 to 4.28 us |
| valid with count 0 after a time-out | 119 to 120 | 4.76 to 4.80 us |

The window's two ends are each taken on the next div_clk edge, so the count is the number of
div_clk periods in 4 us rounded up or down: within one count of f_div x 4 us.

### Time-out and reset

If div_clk does not run, the div_clk side never answers the window. valid then rises with
count 0, 16 ref_clk periods after the window closes. A count of 0 with valid high therefore
means that no div_out reached the counter (test mode off, or the divider stopped). If
div_clk stops in the middle of a window, the same time-out applies.

rst_n clears count and valid at once, and clears the div_clk side at once as well, even with
div_clk stopped. Each domain leaves reset on its own clock two edges after rst_n rises. With
div_clk stopped, its side stays in reset until div_clk runs, and a measurement started
meanwhile times out with count 0.

### Verification

| bench | what it runs |
|---|---|
| reset | Icarus testbench: reset at power-up, during a window with div_clk running, during a window with div_clk stopped, and with both clocks stopped, counting the output bits that are X or Z after each |
| counter | the RTL in ngspice (d_cosim with Icarus) reading the Verilog-A model with its LO off: four tunings, a time-out, a reset with div_clk stopped halfway through a window, and a measurement after it (23 checks) |
| flow | the stock ORFS flow on IHP SG13G2, timed at the slow and fast corners |

The counter bench drives ref_clk, start, rst_n and the bench's gate on div_out from sources
with 1 ns edges through 50 ohm into 1 pF. Each count must lie within one count of fmon x
4 us / 128, with fmon averaged over the window. The figures below are from `signoff sim
signoff/kemflux.toml BENCH --corner tt --samples 0` at commit 6356dc1 (the model's first
cut merged). CPU time is user plus system time of the whole command.

| bench | figure | result | CPU time |
|---|---|---|---|
| reset | output bits unknown after reset (unknown_bits) | 0 | 0.9 s |
| counter | worst error of count x 32 MHz against the model (err_pct) | 0.122 % at vtune 0.1 V (count 681, model 21.819 GHz) | 25 s |
| counter | failed checks (failures) | 0 of 23 | |
| flow | detailed-route DRC plus antenna violations (violations) | 0 | 79 s (69 s wall, 2 cores) |
| flow | worst slack at the slow corner, 1.08 V, 125 C (slack_slow_ns) | 0.276 ns (hold; setup 2.829 ns) | |
| flow | worst slack at the fast corner, 1.32 V, -40 C (slack_fast_ns) | 0.115 ns (hold; setup 4.031 ns) | |

The other tunings read 730 (23.359 GHz), 803 (25.681 GHz), 830 (26.557 GHz) and, after
the reset, 766 (24.503 GHz), all within 0.06 %. The routed block has 232 standard cells
(3961 um2, 46 flip-flops) in a 18742 um2 die.

The stock flow is flow/run.sh with flow/config.mk and flow/kf_counter.sdc. ref_clk is
constrained at 40 ns and div_clk at 4.9 ns (205 MHz, a little above the band's top), as
asynchronous clock groups, because every crossing is a two-flop synchroniser and the count
bus is still for a ref_clk period before it is copied. The flow repairs at both corners
(CORNERS = slow fast). The slacks are then taken from the routed design with one corner's
Liberty loaded at a time, with the parasitics extracted by the flow and a 5% derate (0.95
early, 1.05 late). violations is the detailed router's DRC count plus the antenna checker's
net and pin violations after routing.

The planted logic fault (tests/faults/counter_window_99.patch) closes the window after 99
reference periods. Run by hand at tt (`python3 benches/counter.py` on a patched copy of
commit 6356dc1), the counter bench reads every count 1% low: err_pct 1.072 % and 5 failed
checks, so the counter row catches it.

## Runs for the datasheet

The plots need two kinds of run beside the CI run, neither of which is part of CI.

| run | command | corner | result | CPU |
|---|---|---|---|---|
| gate noise against offset | `make noise_offset SPEC=...` with the spec folder of the CI run of 0dcea5d, which runs `signoff sim signoff/kemflux.toml noise_offset --corner tt --samples 0 --at vtlow=0.5` | tt | at 10 MHz the gate noise equals the noise bench's (54.0, 76.6 and 20.3 nV/rtHz on vg1, vg2 and vg3 at vtune 0.1 V) | under 1 min |
| divider sensitivity | `python3 meas/div_sens.py --corner tt --out build/datasheet/div_sens_tt.csv` (what `make div_sens C=tt` runs), 42 runs of `signoff sim signoff/kemflux.toml div_sens --corner tt --samples 0 --at fin=F --at vpk=A` | tt | 66 to 80 mV, 16 to 32 GHz | 1719 s |
| the same | the same command at ss_hot, 43 runs | ss_hot | 26 to 89 mV | 1922 s |
| the same | the same command at ss_cold, 44 runs | ss_cold | 40 to 66 mV | 2026 s |
| the same | the same command at ff_cold, 42 runs | ff_cold | 66 to 73 mV | 2873 s |

The divider's searches were made by hand on c7711e5, with the divider of the CI run of
0dcea5d (unchanged since), and the gate-noise run on the circuits of 0dcea5d; the four
searches ran side by side, so each figure of CPU carries some load error. The start-up plot needs no run of its own, because
the startup bench writes its waveforms for its post script and the CI run kept them.

`make datasheet` remakes the PNGs from a spec folder (SPEC, by default
build/signoff/kemflux/spec, and SOURCE, the run's name for the captions) with the data of
`make div_sens` (every corner whose csv is in build/datasheet/; with none, ds_div_sens.png
is left as it stands) and `make noise_offset`. The committed PNGs were made by `make
datasheet SPEC=... SOURCE="CI run of 0dcea5d"` with that CI run's spec folder, and no
div_sens csv, so ds_div_sens.png is the one drawn from the searches above; doc/sweep_tt.png and
doc/model_tt.png by doc/plot_sweep.py and doc/plot_model.py from its tt sweep and model
folders.
