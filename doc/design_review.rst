Kemflux design review record
============================

Three reviews found the faults below: the review of the plan (DR-1 to DR-11), a second
reading of the plan and the specification (C-1 to C-4), and the review of the first circuit
at its four corners (R-1 to R-11); D-1 to D-4 were met while signing the drawn core. The
review of the built design (B-1 to B-7) and of the second version's plan (V-1 to V-5)
follow; the lines below cover the core's part of them (B-3, B-7, V-1, V-2 and kf_bias's part
of V-4). S-1 to S-6 were found in the second version as built. Each finding was taken
through a run of its own. The
table gives the failing case in our words, its severity, what was changed (or why nothing
was), and the run that covers it. Runs are ``signoff sim signoff/kemflux.toml BENCH
--corner C`` or the CI run (``make test``). A figure "on the drawn core" was simulated with
kf_core and kf_seg extracted from their layout; the others are from the schematic. Design
failures met on the way are in doc/failures.md.

Severity: *high* means a locked row fails or a device is overstressed; *medium* means a row
is met with no margin, or is judged on something the IP does not do; *low* means a record
or document is wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - DR-1
     - The planned couplings (K 0.33/0.25/0.18) tune only 1.15 to 1.17x once losses and the off-state reflection are solved at the oscillation frequency; the band needs at least 1.19x.
     - high
     - K 0.43/0.32/0.24, L1 1.0 nH, range solved with every loss in. On the drawn core a MIM across p/n (XCtrim) gives back the capacitance that the schematic's per-device estimate had, and, since B1 is coupled through its own caps, what B1 no longer loads. It is 6.0 fF.
     - sweep at every corner on the drawn core (CI run of 466b0c7: B1 coupled, 6.0 fF trim, trapezoidal rule): f(0.1 V) 21.77 to 21.84 GHz, f(1.0 V) 26.18 to 26.66 GHz; under mismatch (10 samples at tt) 21.77 to 21.93 and 26.50 to 26.70 GHz
   * - DR-2
     - Linear gate ramps across the windows give a tuning-gain ratio of 9 to 47, and each secondary's entry lowers f by 3 to 10 MHz.
     - high
     - Gate drives referenced to a replica of the switch threshold (shunt-feedback drivers whose NMOS has the switch's L), windows overlapping, s1's window starting below 0.1 V.
     - sweep at every corner: kvco_ratio 2.11 to 2.60 over the four corners on the drawn core, 1.87 to 2.77 in 10 mismatch samples at tt (CI run of 466b0c7); fine at every corner and under mismatch (5 mV steps)
   * - DR-3
     - The model's f = 1/(2 pi sqrt(L C)) misses by 3 to 7%.
     - high
     - Tables along the segmenter's trajectory at each corner, f = f_LC / sqrt(1 + 1/Q^2): the segmenter's .dc gives the gate drives at 37 points; .ac scans of the tank with its three switches, of the core alone and of B1 with the trim and wires give L_eq and Q at the resonance and the total C there (found with a first C, C taken again, found again). The core's capacitance at its working swing is taken from the transistor oscillator at seven calibration levels between the comparison levels.
     - model at every corner (``signoff sim signoff/kemflux.toml model --corner C --samples 0`` on 69f3842, 19 levels against the transistors in the same run): 0.148% at tt, 0.098% at ss_hot, 0.149% at ss_cold, 0.153% at ff_cold (limit 1%). The planted K1 slip in the tank drops the model's f(1.0 V) at tt from 26.56 to 24.38 GHz (model_f_high_tt, at least 25.5)
   * - DR-4
     - One buffer stage cannot both keep at most 15 fF per side on the tank and drive the mixer.
     - high
     - Three stages: B1 an 8u sg13_lv pair, B2 and B3 npn13G2 CML pairs.
     - buf_cin (b1_cin at every corner), top (function rows), sweep (power): b1_cin 12.1 to 14.5 fF; LO 508 mV at tt in the top bench; mission power 20.6 mW at tt. With B1's gates coupled through 13 fF caps (buf_cin at each corner): b1_cin 7.5 to 7.9 fF; sweep at each corner: mission power 20.4 mW at tt, LO 371 mV at ss_hot
   * - DR-5
     - A 1.5 to 3 mA tail swings past 0.9 V at the top of Rp.
     - high
     - Tail 100:5 (2.0 mA by ratio) with a boost on s2's drive capped at a fifth of the reference.
     - sweep swing rows at every corner: in-band swing 0.50 to 0.89 V over the four corners on the drawn core, with the tail at 100:5
   * - DR-6
     - Resistor-loaded stages cannot reach the rails, and a middle tap starves a tailed pair.
     - high
     - Tail-less degenerated pairs into low-impedance drivers that clamp near the rails.
     - seg_dc at every corner on the drawn core: off-level 0.18 V at ff_cold, on-level at least 0.92 V (CI run); crossings: off-level 0.16 V at fast-hot, but on-level 0.881 V there, open (signoff/pending, crossings)
   * - DR-7
     - Taps that are ratios of vdd move 10% with the supply while vtune does not.
     - medium
     - The ladder is a copy of ibias through one rppd string, so the taps move with the resistor corner.
     - sweep at every corner; crossings (make crossings): slow at 1.32 V held, but with slow resistors on fast transistors the on-level is 0.836 V at vtune 1.0 V, open (signoff/pending, crossings)
   * - DR-8
     - Start-up is set by re-biasing a large tail gate; a fixed mid vtune misses the lowest-Q point.
     - high
     - Tail gate biased while vdd is up, en on a series switch (now under the mirror, R-3), the gate line driven from a 200 uA reference so that it recovers from the enable edge in about half the time; the bench finds the lowest-Q tuning at its own corner.
     - startup at every corner on the drawn core (CI run of 466b0c7): t90 1.40 ns tt, 2.01 ns ss_hot, 1.95 ns ss_cold, 1.13 ns ff_cold, with a 0.5 ns edge on the core's and the buffer's en
   * - DR-9
     - A level shift referenced to vtest, and sg13_lv gates seeing about 2 V with vtest up.
     - high
     - kf_lvl AC-coupled and re-biased from vdd; sg13_hv wherever a MOS can see more than 1.32 V.
     - div_idle (idle_hbt_vce, idle_lv_max), sweep and top (every sg13_lv device of the IP), CI run of 466b0c7: between gate, drain and source 1.16 to 1.23 V at tt, ss_hot and ss_cold (B1 mended, D-4), 1.346 V at ff_cold (the buffer's enable line ens, where vdd is itself 1.32 V); with the bulk 1.56 to 1.84 V (tank nodes): both open in signoff/pending; the divider alone 1.353 V at ff_cold, open
   * - DR-10
     - HBT self-heating stalls ngspice at zero current or cold.
     - medium
     - Thermal nodes off where no HBT carries current (the idle divider in the sweep and div_idle), on elsewhere.
     - divider at every corner with self-heating on; sweep at every corner
   * - DR-11
     - CI time undercounted 2 to 8x.
     - medium
     - Each bench's time measured and recorded, the sweep's cuts compared before they were made.
     - the CI run's time, README section CI time; doc/ci_time.md
   * - C-1
     - A middle tap of the segmenter starves a tailed pair at slow and cold.
     - medium
     - No tailed pair at any tap (degenerated pseudo-differential transconductors).
     - seg_dc at ss_cold (seg_s2_continuous, seg_gate_monotonic)
   * - C-2
     - An entry dip narrower than the sweep's 50 mV step passes the monotonic row while a PLL would see its gain change sign.
     - medium
     - s1's gate starts about 40 mV above threshold at vtune 0.1 V, with mirrors sized for mismatch.
     - fine at every corner and in 10 mismatch samples on the drawn core (fine_monotonic 0.80 MHz at worst, fine_monotonic_mc 1.41 to 3.59 MHz, CI run); fine_tran by hand at ss_cold: least rise 14.6 MHz across the s1-to-s2 hand-over and 15.4 MHz over s1's entry (whole IP, 5 mV steps, ss_cold, schematic)
   * - C-3
     - The counter can report an old count when div_clk has stopped.
     - high
     - Rule for the counter: start clears valid and count in the ref_clk domain, a timeout without div_clk raises valid with count 0, reset acts asynchronously in the div_clk domain, all tested with div_clk stopped.
     - reset (Icarus, reset with div_clk running, stopped, and both clocks stopped): unknown_bits 0; counter on the model at tt: start clears valid and count, time-out with div_clk stopped gives valid with count 0, reset with div_clk stopped halfway through a window clears the div_clk side, 0 of 23 checks failed (commit 6356dc1)
   * - C-4
     - With the divider off and vtest up, unheld HBT bases leave about 2.2 V across the lower HBTs.
     - high
     - The clock bases of every HBT stage are held from vtest whatever idiv does.
     - div_idle at every corner (idle_hbt_vce): largest HBT Vce 1.29 to 1.36 V over the corners
   * - R-1
     - The LO at the mixer reaches 90% of its swing 2.65 to 4.4 ns after en, because the buffer's tail gates were pulled to vss with en low.
     - high
     - The buffer's tail gate line stays biased while vdd is up, with en on series switches; startup.t90_ns is the later of the core's and the LO's.
     - startup at every corner, both tuning ends and the lowest-Q point, on the drawn core (CI run of 466b0c7, 200 uA gate line): t90_ns 1.40 ns tt, 2.01 ns ss_hot, 1.95 ns ss_cold, 1.13 ns ff_cold
   * - R-2
     - The segmenter benches fed iseg as about 115 uA, against 100 uA in the IP, so every segmenter row was judged on the wrong trajectory.
     - medium
     - Every segmenter bench takes iseg through kf_bias; windows and comments re-derived.
     - seg_dc against the sweep's recorded gate drives (meas/seg_levels.py): within 1.43 mV at tt and 1.17 mV at ss_cold (schematic)
   * - R-3
     - After enable the swing overshoots to 1.3x and the pair sees up to 1.61 V, read only after 12 ns.
     - high
     - The core's enable switch under the tail mirror with a replica under the reference; the pair's Vds and Vgd read from the en edge on; every sg13_lv device's largest voltage printed by sweep and top.
     - sweep and startup at every corner (core_vds_max, core_vds_max_startup), CI run of 466b0c7: pair Vds or Vgd 1.09 to 1.13 V in the sweep and 1.07 to 1.12 V in the start-ups on the drawn core; between gate, drain and source of every lv device 1.16 to 1.23 V at tt and the slow corners, 1.346 V at ff_cold (D-4); with the bulk 1.56 to 1.84 V (tank nodes): both open in signoff/pending; the divider alone 1.353 V at ff_cold, open
   * - R-4
     - The divider's hv reference starves at the slow corners, so the HBT tails carry 0.63 mA at ss_cold.
     - medium
     - The copy of idiv runs under an sg13_hv cascode into an sg13_hv PMOS mirror on vtest, 1.25x into the hv diode.
     - divider at every corner prints itail_hbt_ma (row div_hbt_tail at least 1.0 mA): 1.12 mA at ss_cold to 1.49 mA at ff_cold
   * - R-5
     - The README showed two HBT /2 and five CML /2 where the netlist has three and four; the specification names two HBT stages.
     - medium
     - The README shows the real chain. Two HBT stages were not restored after the recorded attempts at an sg13_lv /2 clocked at 6.5 GHz at ss_cold, so the third HBT stage is a listed departure.
     - README against ip/kf_div.spice; divider_third_hbt in signoff/pending
   * - R-6
     - The segmenter's gate noise is converted to FM and lies about 20 dB above the core's Leeson estimate, which also took f0 from the core-off tank.
     - medium
     - The noise bench adds the segmenter's FM term at the worst of both tuning ends and the lowest-Q point, with f0, Q and Rp at the running frequency.
     - noise at tt: estimates on the drawn core (CI run of 466b0c7): pn_10m_dbc -112.2, pn_seg_10m_dbc -83.3, pn_total_10m_dbc -83.3 dBc/Hz; the segmenter's FM term dominates and is not yet reduced
   * - R-7
     - The band's top falls on the s2-to-s3 hand-over, and a third of the tuning range tunes above the band.
     - medium
     - Windows widened and placed so the band spans more of vtune; moving the hand-over well inside the band needs a tank split that raises Rp at the bottom of the band past the swing limit at ff_cold, so it was not made.
     - sweep at every corner: open in part (seg_window_placement in signoff/pending): the band spans 0.46 to 0.49 V of vtune, and s3's gate is 0.17 to 0.22 V above threshold where 25.5 GHz is reached (schematic)
   * - R-8
     - The fine bench's tank was solved with the core off and read up to 9% away from the oscillator.
     - medium
     - The fine bench takes the core's large-signal capacitance from three transients at its own corner (vg1 80 mV and 200 mV above threshold, and mid-band); the worst hand-over is confirmed by a 5 mV transient.
     - fine against the sweep, on the drawn core with three calibration points and both on the trapezoidal rule: -0.33% tt, -0.23% ss_hot, -0.41% ss_cold, -0.46% ff_cold (`signoff sim` of each, then meas/fine_post.py --sweep); fine_tran at ss_cold: least rise 14.6 MHz across the s1-to-s2 hand-over and 15.4 MHz over s1's entry (whole IP, 5 mV steps, ss_cold, schematic)
   * - R-9
     - CI takes 220 CPU-minutes, where a 2-core machine has 120 minutes, and the extracted core is still to be added.
     - high
     - Candidate cuts measured before they were made: the idle divider's thermal nodes off in the sweep, the top bench from 90 to 71 ns, the trapezoidal rule in sweep, top, startup and fine (more accurate and a sixth to a half faster), the sweep's first level from 12 to 8 ns, the divider fault caught at tt alone; shorter sweep levels failed the settle check, with the core's gate line at 100 or 200 uA, because the segmenter's gate drives settle slowly.
     - CI run of 6cde097, with the model, the counter and the flow added: 170 CPU-minutes in all (26 min 5 s on 8 cores, about 85 minutes on 2), within the 180 budgeted with the model and logic, and the run of 627eb0c 180.5, over by 0.5 (ci_budget in signoff/pending); without the model bench (13.3 run-folder minutes), its fault (4.7), the flow, counter, reset and logic fault (1.9), the same benches took 150. Earlier runs took 232, 215, 199, 169 and 153 (doc/ci_time.md, README)
   * - R-10
     - kf_buf's internal 26 GHz nets carry no wire load.
     - medium
     - Ten estimated loads (0.05 fF/um) on B1's loads, the couplings and B2's and B3's collectors.
     - buf_cin (b1_cin), top and sweep at every corner with them
   * - R-11
     - div_idle lists 205 terminal pairs by hand, so a device added to kf_div must be added there too.
     - low
     - meas/lvstress.py reads ngspice's own expanded netlist; the same module serves div_idle, divider, sweep and top.
     - div_idle figures equal on the same netlist (1.34899 V, 1.32 V, 1.30234 V), and the device list follows the netlist
   * - D-1
     - The startup bench stopped in ngspice ('timestep too small' in B2 or B3) at three corners, and its second and third start-ups began from false operating points (the core's tail node at 15.6 V with en low).
     - high
     - The start-up noise is 29 tones of the density that .noise gives (sine sources set no breakpoints), and each start-up follows a reset; the sweep's staircase is a behavioural source for the same reason.
     - startup at every corner (CI run) and at the six crossings (make crossings: t90 1.17 to 1.55 ns)
   * - D-2
     - Gear at the benches' 1 ps step read the frequency 0.5% and the swing 1.2% low, which hid a swing of 0.901 V at ff_cold against 0.9 V.
     - high
     - The sweep, top, startup and the fine calibration run on the trapezoidal rule (within 0.12% of the halved step); the core's tail trimmed from 100:10 to 96:10.
     - sweep at tt with gear and the trapezoidal rule at 1 and 0.5 ps (doc/ci_time.md); sweep at every corner (swing_max)
   * - D-3
     - B2 and B3 saturate at every peak (internal base-collector voltage about 0.9 V at tt), which the buffer's comments had called soft.
     - medium
     - None: the LO, the divider input and the start-up meet their rows with it; lower loads or a lower base bias cost LO margin at ss_hot or the tails' headroom at ss_cold. The benches avoid breakpoints, where it made ngspice fail.
     - startup at tt with every node saved (doc/failures.md)
   * - D-4
     - With B1 mended, the core's enable edge pulled the reference's source 23 to 39 mV below vss, so the replica XMenr (gate at vdd) saw 1.34 V at ff_cold.
     - medium
     - The core's and the buffer's en are fed through 5 kohm (about 0.5 ns at XMen's gate): the dip is 3 mV, and the buffer's first enable inverter no longer overshoots. The second inverter's output ens, which drives the tail switches, still carries about 25 mV of their ripple above vdd at ff_cold, where vdd itself is 1.32 V.
     - sweep and top at every corner (lv_channel_max_*, open in signoff/pending)
   * - B-3
     - kf_tank held Q = 10 at every temperature. With the coil loss's coefficient the built design swung 0.854 to 0.925 V at ff_cold (against 0.9 V) and 0.444 to 0.659 V at ss_hot.
     - high
     - Each coil's loss resistor carries tc1 = 0.002/K (Q 11.6 at -40 C, 9.0 at 85 C). The second-version core's tail rises with temperature (V-1).
     - sweep at ff_cold and ss_hot on the built core with the new tank, before anything else changed: f 21.87 to 26.79 GHz and 21.77 to 26.00 GHz, swing as in the failing case; sweep at every corner on the second version (CI run, README)
   * - B-7
     - The tank nodes reached 1.56 to 1.84 V against the substrate, because the primary's centre tap was vdd.
     - high
     - Top-biased core: the pair's sources at vss, a PMOS tail mirror from vdd into the centre tap ct, which settles near the pair's Vgs (doc/core.md). B1's gates biased from a level near 1.05 V from ibuf (V-2).
     - sweep, top and div_idle at every corner (CI run of e0c8447): lv_max_mission 1.23 to 1.31 V at tt, ss_hot and ss_cold (the tank nodes and B1) and 1.3199 V at ff_cold, lv_max_test 1.3194 V and idle_lv_max 1.3124 V at ff_cold, after the enable nodes were held inside the rails while en is low and the divider's vdd-domain stages moved to a switched local rail with 60 ohm above each CML latch's loads (doc/failures.md); crossings: idle_lv_max 1.32 V at ss_cold_hv
   * - V-1
     - With the coil's coefficient Rp rises 6.8% at ff_cold and falls 4.1% at ss_hot, so a tail that falls with temperature makes both ends of the swing window worse.
     - high
     - icore from kf_bias is half a copy of ibias and half a PTAT current (a Widlar stage from ibias): about 905 ppm/K. Steeper coefficients lifted the swing at ss_hot but raised the tuning-gain ratio at ff_cold (doc/failures.md), and an amplitude loop was not needed.
     - sweep at every corner on the extracted core (CI run): swing_min and swing_max; bias_vdd prints icore at each corner
   * - V-2
     - B1's gates sat at vdd plus half the coupled swing (1.52 V at ff_cold), and a large ct capacitor holds ct at its no-swing level while the swing grows.
     - high
     - B1's gates from a PMOS follower on the ibuf line (1.03 to 1.07 V), with 11 fF coupling caps; ct carries 0.5 pF of MIM, about 0.9 pF in all with the tail's drain and wiring; the tail's gate line gets 2 pF and a 0.2 pF kick compensation from enb. The PMOS tail keeps at least 0.25 V at rest (row core_tail_headroom).
     - startup at every corner (CI run of e0c8447: t90 0.95 to 2.09 ns, pair from the en edge at most 1.20 V) and at the six crossings (1.01 to 1.63 ns); loop_gain: tail headroom 0.27 V at ss_cold; sweep and top: lv_max
   * - V-4 (kf_bias)
     - iseg and icore moved with vdd, so the ladder top and the core's current pushed the frequency.
     - medium
     - Every copy in kf_bias is a wide-swing cascode, the NMOS mirrors with L = 4u, the cascode line's own current cascoded too. icore's sink is a regulated cascode (a PMOS pair holds its main's drain at the reference's), because the pin follows vdd through the core's PMOS reference. bias_dc's 50 kohm source had itself added 20 uA/V to the built design's figure; bias_vdd feeds ibias as the whole-IP benches do.
     - bias_vdd at every corner, loaded by kf_seg, kf_buf and kf_core: iseg 0.99 to 1.18 %/V and icore 0.80 to 1.13 %/V (at most 2; 1.56 to 1.98 and 3.0 to 3.8 before the regulated sink)
   * - S-1
     - Crossed passives: the ladder's taps followed the resistors. ss_bcs: f(0.1 V) 22.57 GHz, swing 0.95 V; ff_wcs: gain ratio 4.26.
     - high
     - The ladder's current from a bandgap in kf_seg; trim 10.1 fF.
     - make crossings: every sweep row met at both.
   * - S-2
     - The shipped model's tables were the first core's: 1.1 to 2.0% low at tt.
     - high
     - Tables regenerated from a model run at tt.
     - model at tt, row model_shipped_tt: 0.10%.
   * - S-3
     - 0.907 V at 22.5 GHz at ff_cold, unseen: the sweep read only its levels, at 1 ps.
     - high
     - 0.5 ps step; swing read at both band edges; trim 8.3 to 10.1 fF.
     - sweep, swing_edge_max: 0.85 V at ff_cold (CI run of 79136eb).
   * - S-4
     - The datasheet described the first core, and gave no delay from power-up to en.
     - low
     - Datasheet brought to the delivered design; en at least 20 us after vdd.
     - powerup at four corners: gate drives settle 4.8 to 5.5 us after vdd.
   * - S-5
     - Bandgap stuck after power-up in 5 of 10 tt samples: f(0.1 V) 23.7 GHz.
     - high
     - Start-up senses an npn13G2 copy of Q1a.
     - powerup_band, seg_ref: all samples met (CI run of 0dcea5d).
   * - S-6
     - kf_seg's ladder-top capacitor XMcl: the middle of its 40 um fingers lay 20.6 um from the substrate tie (LU.b), which the kit's deck as the sign-off runs it does not flag.
     - medium
     - XMcl in 16 um fingers (ng 20), drawn as two rows of ten, each on its own tie; ``make layout`` runs layout/latchup.py, which finds every part of an active more than 20 um from its tie (LU.a, LU.b).
     - make layout: no part found in kf_core or kf_seg; planted fault layout_seg_cap_fingers caught as LU.b (tests/test_latchup.py).
