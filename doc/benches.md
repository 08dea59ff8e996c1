# Testbenches

Every bench is a plain ngspice deck in benches/ that signoff runs at each corner, with a
post script in meas/ where the figures need more than .meas. The benches share no results,
so each one builds what it needs at its own corner.

The mission-mode oscillator's wiring is written once, in ip/kf_osc.spice: kf_bias, kf_seg,
kf_core, the enable resistor XRenc, kf_tank, kf_buf, the trim XCtrim and the cw_* wire
loads, that is kemflux less its divider. ip/kemflux.spice instantiates it with the divider,
and so do the benches that need the tank nodes brought out (sweep, startup, fine, noise,
noise_offset and the model bench's transistor deck, which meas/model_bench.py writes); like
kf_div it is a parent, which signoff's leaf-cell netlist leaves out, so each deck
`.include`s it (the model bench by its path). Its ports are

    p n lop lon divp divn vtune vs1 vs2 vs3 vg1 vg2 vg3 ibias en enc cen test_en idiv vdd vss

p/n are the tank, lop/lon the LO, divp/divn B2's outputs to the divider. The segmenter's
outputs vs1..vs3 and the switch gates vg1..vg3 (with their wire loads) are ports apart,
and the core's enable cen is apart from the enable resistor's far end enc, which drives the
buffer: kemflux joins each pair by name (`vg1 vg2 vg3 vg1 vg2 vg3` and `en enc enc`), so
no ideal source sits in the IP, and a bench may put its own between them. startup and the
model bench join them as kemflux does; noise and noise_offset put 0 V probes Vp1..Vp3 from
vs to vg and drive cen on its own; fine drives cen on its own. The divider is not in
kf_osc: noise and noise_offset add kf_div as kemflux does, while sweep, startup, fine and
the model bench have B2 loaded by a copy of the divider's input network instead. In mission
mode the divider's stages are idle but cost the simulator more than the oscillator, so
leaving them out halves the sweep; div_idle holds their voltages and prints their idle draw
(idle_vdd_ua, about 15 uA at tt) at every corner, and top runs the whole IP. The mixer's
40 fF per side and the counter's 5 fF on div_out are the benches' own loads. When kf_core's
ports change (its primary's centre tap `ct`, to which kf_tank's `ct` then connects instead
of vdd), kf_osc is the one file to edit among the whole-IP decks; the model bench's table
deck (its tank side, core alone and load side, each scanned apart) and the block benches
(boost_loop, core_tail, seg_*) instantiate kf_core or kf_tank themselves.

## Whole IP

**sweep** runs the oscillator in mission mode (en = 1, test_en = 0), with the divider's
input network on B2. The mixer's inputs are 40 fF per side. vtune
comes from the loop filter as a staircase through 2 kohm with 100 ps ramps, 19 levels of
4 ns (the first 8 ns, for start-up). The staircase is a behavioural source rather than a
PWL, because a PWL breakpoint stopped the run at ss_cold while B2 was saturated.
meas/sweep_post.py measures frequency and swing over the last 2 ns of each level and
requires the two halves of that window to agree within 0.05% (settled). The step is
0.5 ps, where the frequency has converged (at 1 ps the trapezoidal rule read it about 0.14%
low near 22.5 GHz). Besides the levels, it reads the swing at 22.5 and 25.5 GHz themselves,
interpolated along the curve between the two levels around each edge. It also records
the three gate drives at each level and reads the largest voltage across any sg13_lv device
from ngspice's expanded netlist (meas/lvstress.py), so a device added to a cell is covered.
Its power row therefore leaves out the idle divider's own draw from vdd (div_idle's
idle_vdd_ua, about 0.02 mW at tt).

**top** runs the whole IP in test mode at vtune 0.1, 0.55 and 1.0 V (0 to 29 ns, then
21 ns each) and compares f_LO with div_out over the last 18 ns of each level. The first
window opens at 11 ns, because the LO drifts by about 0.2% over the first 10 ns while the
buffer's HBTs warm up. test_en is high from the operating point, since the tester sets
test mode before it reads and the divider's bias lines take about 20 ns to come up.

**startup** steps en through kf_bias at vtune 0.1 V, 1.0 V and the lowest-Q tuning, which
it finds at its own corner from the segmenter's operating point and an .ac of the loaded
tank (Q from the 3 dB bandwidth, core off). ngspice's devices are silent in transient, so
the oscillation is started by a current of the density that .noise gives across the tank,
injected as 29 tones (one in each 1 GHz bin from 12 to 41 GHz, at fixed random offsets and
phases). Tones are used rather than trrandom because every trrandom sample is a breakpoint
and a step near one failed in the buffer's saturated HBTs. Each start-up follows a reset,
because an operating point solved from the previous transient's end left the core's
floating tail node at 15 V. t90 is the later of the core's and the LO's time from the en
edge to 90% of the settled swing.

**powerup** (by hand, not in CI) ramps vdd from 0 over 100 ns with en low, vtune at 0.55 V
and 100 uA into ibias from the start, records 40 us, and prints when each of kf_bias's lines, the three
gate drives and the supply current settle (within 1 mV, or 1% of the current):
`signoff sim signoff/kemflux.toml powerup --corner C --samples 0`.

**fine_tran** (by hand, not in CI) steps vtune in 5 mV levels across one hand-over, 13
levels of 3 ns after a 10 ns first one, and prints the least frequency rise:
`signoff sim signoff/kemflux.toml fine_tran --corner C --at vt0=V`.

## Tuning curve and noise

**fine** gives the tuning curve from .ac in 5 mV steps, fine enough to see a reversal
between the sweep's 50 mV points. In the running oscillator the core's fundamental current
cancels the rest of the circuit's admittance across p/n, so the core's large-signal
capacitance is C_eff = -Im(Y_rest(f_osc)) / (2 pi f_osc), with f_osc from a 6.5 ns
transient and Y_rest from an .ac with the core's tail off. C_eff holds all that the small
signal circuit lacks, including the switches at the secondaries' swing, so it is taken at
three points (vg1 80 mV and 200 mV above the switch threshold, and mid-band) and
interpolated in vtune. One C_eff for the whole curve left the .ac up to 1.2% low at tt, two
points 0.76% high at ss_cold. At each of the 181 points a coarse .ac around the previous
zero and then a fine one (1 MHz) find the zero of Im(Y_pn) + w C_eff. The three
calibration blocks are written out rather than looped, because the looped form crashed once.

**noise** is an estimate, since ngspice has no periodic noise analysis. At vtune 0.1 V,
1.0 V and the lowest-Q tuning it takes the settled swing A and f_osc from a 6 ns transient,
then Y_rest and C_eff as in fine, Rp and Q at f_osc, and the noise current densities across
p/n with the core off and on (F = S_on / S_off). Leeson's estimate is
L = 2 F k T / Ps (f_osc / (2 Q fm))^2 with Ps = A^2 / (2 Rp). The segmenter's FM term is
the .noise of each gate and of each pair's difference, with the loop filter's 2 kohm made
noiseless, times df/dvgN from a 5 mV step of that gate alone:
S_f = sum K_i K_j S_ij and L_seg = S_f / (2 fm^2). The densities after a transient are
not exact to the last digits: moving one line of the deck (xbias, at tt) moved S_off and
S_on at vtune 1.0 V by 0.38%, df/dvg1 and df/dvg3 there by one printed digit and L_seg by
0.015 dB, with no change to the circuit, so a difference of that size between two runs is
no change of the circuit.

## Blocks

| bench | circuit and method |
|---|---|
| seg_dc | kf_seg from kf_bias, loaded by three switch replicas, .dc of vtune from -0.3 V so that a crossing just below the range is found. Vth is a one-finger replica at 1 uA/um. Windows where vgN crosses 0.45 and 0.80 V, and Vth + 0.04 and Vth + 0.39 V. Stage currents probe the schematic's device names, so those figures need `--schematic`. A transient of the sweep's staircase gives the gates' lag and drift. |
| seg_loop | Bode's return ratio of each gate driver's MaN from the 2 x 2 impedance matrix of (vgN, xN), two .ac runs with 1 A injected, at the bottom, middle and top of each window. The loop closes inside the cell through no wire a series probe could break. Checked once against Middlebrook's double injection on a scratch copy: margins within 1.4 deg. |
| seg_on | kf_seg on-levels at vtune 1.0 V, DC. |
| seg_ref | A command bench (meas/seg_ref_bench.py) on kf_seg and kf_bias, both on one vdd, vtune at 0.5 V. The ladder's taps and the error amplifier's offset at the operating point; the ladder top over a .dc of vdd from 1.08 to 1.32 V (largest slope over 10 mV steps, in %/V of its value at the corner's own vdd); the ladder top 40 us after vdd and ibias ramp up together from zero in 1 us and in 100 us (steps of at most 20 ns), against its operating point; the bandgap's loop gain by Tian's double injection, with a 0 V source and a 0 A current source put between the error amplifier's output drains (XMoa, XMok) and the rest of net rg in the bench's own copy of the netlist. |
| powerup_band | The whole IP as in the sweep, three runs of one deck in one mismatch sample (alterparam and reset keep it): the operating point from scratch; a power-up with vdd and ibias from zero together over 100 ns, en low, vtune 0.55 V, 25 us at steps of at most 5 ns (gear); then the oscillator with kf_seg's bandgap nodes held by .ic (without uic) at the values the power-up left, en rising at 0.5 ns, vtune 0.1 V to 8 ns and 1.0 V to 16 ns, trap at 0.5 ps. The frequency over the last 2 ns of each level, as the sweep reads its levels (the two halves agree within 0.05%), and the ladder top after the power-up against its operating point. |
| bias_dc | kf_bias's outputs in each mode, each loaded as its block loads it, from a transient (not .op), and the idiv turn-on time. |
| bias_vdd | kf_bias's outputs over a .dc of vdd from 1.08 to 1.32 V, ibias as in the whole-IP benches (100 uA with 10 Mohm), iseg into kf_seg, ibuf into kf_buf, icore into a copy of the core's PMOS reference and its enable replica. Prints each output's largest slope over 10 mV steps in %/V of its current at the corner's own vdd, and the currents there (icore_ua gives the temperature slope across the corners). |
| boost_loop | kf_core's capped tail boost, seen from the icore pin at DC: T = 1 - Y_pin / g_diode, with g_diode from vg2 = 0. |
| core_tail | kf_core's tail over its reference current, switches off. |
| buf_cin | B1's input capacitance per side at 24 GHz, .ac with the buffer biased and loaded. |
| buf_tran | kf_buf from a Norton drive scaled to 0.4 V peak differential at the tank, LO and divider swing at 22 and 26 GHz. |
| divider | kf_div alone from 0.3 V peak differential through B2's source impedance. The ratio is fin times the mean div_out period over three periods, so a stuck divider or one dividing by 256 fails the measure. Self-heating stays on, since every HBT carries current from the start. |
| div_idle | kf_div in mission mode with vtest up, then test_en on for 30 ns and off again (the bias lines carry about 2 pF each, so the tails take about 20 ns). Largest HBT Vce and sg13_lv voltage over the whole run. selft = 0: in the 8 ns test interval the junctions would warm by at most 14 K, about 25 mV of Vbe. |
