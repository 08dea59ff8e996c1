# Kemflux: review table of the plan's design review

Each finding of the plan's design review (Kemflux plan: design review, findings DR-1 to
DR-11) with the run that shows it here, its result and its status. "Run" names the bench
as `signoff sim signoff/kemflux.toml BENCH --corner CORNER`, or the CI run (`make test`);
every figure is from the schematic (no block is drawn yet). The cases of the second review
are in doc/design_review.rst.

| id | finding (short) | run that shows it | result | status |
|---|---|---|---|---|
| DR-1 | Planned couplings tune only 1.15 to 1.17x with losses in; the band needs more | `sweep` at tt (whole IP, transient, 50 mV steps); the tank .ac along the tuning in `fine` (segmenter .dc at 5 mV, Im(Z) = 0) | K raised to 0.43/0.32/0.24 with L1 = 1.0 nH. sweep tt: f(0.1 V) = 21.60 GHz, f(1.0 V) = 26.62 GHz; design targets 21.6 and 26.5 GHz | met at tt; coverage rows met at every corner run |
| DR-2 | Linear gate ramps give a gain ratio of 9 to 47; entry dips break monotonic | `sweep` at every corner (kvco_ratio, rise_min_mhz); `seg_dc` (windows at the gate levels where each switch tunes); `fine` (5 mV steps) | Gate drive referenced to a replica of the switch threshold (shunt-feedback drivers whose NMOS has the switch's L); windows placed from the whole-IP sweep. kvco_ratio 1.87 at tt (budget 2.0), 1.90 ss_hot, 2.66 ss_cold, 2.52 ff_cold (budget 2.5) | met (ss_cold and ff_cold over their 2.5 budget, inside the limit 3; under mismatch 2 of 10 samples over 3: pending) |
| DR-3 | The model's f = 1/(2 pi sqrt(L C)) misses by 3 to 7% | comes with the model | not built | open: pending (`model`, `kemflux:spec:model`) |
| DR-4 | One buffer stage can't keep <= 15 fF on the tank and drive the mixer | `buf_cin` (row b1_cin), `top` (function rows), `buf_tran`, `sweep` (power) | Three stages; B1 an 8u lv pair (13.3 fF per side at tt); B2 and B3 became npn13G2 CML pairs (lv stages were bandwidth-bound: 103 mV at the mixer). top: LO 516 mV at tt, 424 mV at ss_hot; mission power 20.5 mW at tt | met |
| DR-5 | A 1.5 to 3 mA tail swings past 0.9 V | `sweep` swing rows at every corner; `startup` | Tail 108:5 (2.16 mA by ratio) with a capped boost on s2's drive; swing 0.63 to 0.81 V at tt, 0.43 to 0.71 V ss_hot, 0.51 to 0.68 V ss_cold, 0.77 to 0.89 V ff_cold | met at every corner run |
| DR-6 | Resistor-loaded stages can't reach the rails; middle taps starve | `seg_dc` at every corner (off and on levels, s2's current slope) | Low-impedance drivers clamp near the rails; tail-less degenerated input pairs. off 0.20 V (tt), 0.16 V (ff_cold); on >= 0.91 V at every corner; s2 slope >= 51 uA/V at ss_cold | met at ff_cold (row seg_off_level); the fast-hot crossing not run (pending `crossings`) |
| DR-7 | Taps that are ratios of vdd move 10% with the supply | `sweep` at every corner; crossings | Ladder is iseg through one rppd string (taps move with the resistor corner, paired with process in the corners) | met at the four corners; the crossings (ss at 1.32 V, passives against transistors) not run (pending `crossings`) |
| DR-8 | Start-up set by re-biasing a large tail gate; fixed mid vtune misses the lowest-Q point | `startup` at every corner, from the en pin; lowest-Q tuning found by the deck (.ac Q scan) | Tail gate biased while vdd is up, en on a series switch. t90 0.37 ns at tt, 0.56 ns ss_hot, 0.44 ns ss_cold, 0.29 ns ff_cold (CI run) | met |
| DR-9 | Level shift referenced to vtest; lv gates see about 2 V with vtest up | `divider` rows; `div_idle` (rows idle_hbt_vce, idle_lv_max); `sweep` (row core_vds_max) | kf_lvl AC-coupled and re-biased from vdd; sg13_hv for mirrors on vtest. idle HBT Vce at most 1.36 V over the corners; lv devices of the divider 1.349 V at ff_cold from switching overshoot above vdd = 1.32 V | open at ff_cold: pending (`kemflux:spec:idle_lv_max`); `top` and `sweep` print only the core pair's drain-source voltage, not every lv device |
| DR-10 | HBT self-heating stalls ngspice at zero current or cold | `divider` at ss_cold and ff_cold (self-heating on); `sweep` with the divider's input attached at every corner; `div_idle` (self-heating off while idle, stated in the deck) | divider converges at -40 C with self-heating on; every sweep ran | met |
| DR-11 | CI time undercounted 2 to 8x | the CI run's wall time and each bench's time | see the README, section CI time | recorded |
